PDK_ROOT ?= /opt/pdk
# the environment may name another kit, and the kit's xschemrc reads PDK
PDK := ihp-sg13g2
export PDK_ROOT PDK

VENV := build/venv
PYTHON := $(VENV)/bin/python

# signoff runs the benches' post lines with the first python3 on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all venv netlists layout layout-png run sim test signoff crossings check clean

all: netlists

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS) build/bench/dump_open.spice

# many xschem runs may start at once under make -j, so keep undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# the dump with the gates of its output devices (sg) and of its common-gate device (vg) on
# ports of their own, so that the loop-gain bench can open the loops there
build/bench/dump_open.spice: build/xschem/dump.spice Makefile
	@mkdir -p build/bench
	sed -e 's/^\.subckt dump /.subckt dump_open sg sgl vg vgl /' -e '/^XM[78] /s/ sg / sgl /' \
	  -e '/^XM6 /s/ vg / vgl /' $< > $@
	@test $$(grep -c ' sgl ' $@) -eq 3 -a $$(grep -c ' vgl ' $@) -eq 2 || \
	  { echo "dump_open: the sg and vg gates were not found"; rm -f $@; exit 1; }

build/sample_hold.spice: spice/sample_hold.spice build/xschem/fmc.spice build/xschem/cmff.spice build/xschem/xbias.spice
	cat $^ > $@

# lvs drops the leaf cells' wire-load estimates (Cw), which extraction replaces
build/sample_hold_lvs.spice: build/sample_hold.spice
	sed '/^Cw[0-9]* /d' $< > $@

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/sample_hold.gds

# Magic's rppd cells lack EXTBlock, which extblock.py adds
build/layout/sample_hold.gds: layout/sample_hold.tcl layout/extblock.py
	@mkdir -p build/layout
	rm -f build/layout/sample_hold_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sample_hold.tcl > build/layout/magic.log 2>&1
	@test -f build/layout/sample_hold_magic.gds || { tail -5 build/layout/magic.log; exit 1; }
	python3 layout/extblock.py build/layout/sample_hold_magic.gds $@

layout-png: doc/sample_hold_layout.png

doc/sample_hold_layout.png: build/layout/sample_hold.gds layout/sample_hold_png.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  klayout -zz -r layout/sample_hold_png.py -rd gds=$< -rd png=$@

# the whole modulator at tt and +0.25 of full scale
run: venv netlists
	signoff sim signoff/sidsm.toml modulator_dc --corner tt --at dcin=0.25 --samples 0

# one bench at one corner, e.g. make sim BENCH=quantizer CORNER=ss_cold
sim: venv netlists
	@test -n "$(BENCH)" || { echo "name a bench: make sim BENCH=quantizer CORNER=tt"; exit 2; }
	signoff sim signoff/sidsm.toml $(BENCH) --corner $(or $(CORNER),tt) $(SIMFLAGS)

# each block's shortest bench at the corner crossings, outside CI, into build/crossings.md
crossings: venv netlists
	$(PYTHON) scripts/crossings.py $(if $(BENCH),--bench $(BENCH)) $(if $(CORNER),--corner $(CORNER)) -- $(SIMFLAGS)

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv netlists build/sample_hold.spice build/sample_hold_lvs.spice layout
	status=0; \
	signoff run signoff/sidsm.toml || status=1; \
	signoff run signoff/sample_hold.toml || status=1; \
	signoff run signoff/sample_hold_drawn.toml || status=1; \
	exit $$status

# what CI runs: tests, the three sign-off runs, and the list of what is still open
check: test
	$(MAKE) --no-print-directory signoff; status=$$?; \
	  echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

.PHONY: plots

# datasheet plots in doc/
plots: venv netlists
	$(PYTHON) scripts/plots.py transfer doc/sh_transfer_error.png
	$(PYTHON) scripts/plots.py spectrum doc/model_spectrum.png

# the sinc3 decimator: the self-checking bench around the model and the reset
# test in Icarus, then its flow through ORFS (NUM_CORES=2 by default)
.PHONY: rtl-test decimator-bench decimator-reset flow

rtl-test: decimator-bench decimator-reset

decimator-bench:
	python3 scripts/decimator_sim.py bench --strict

decimator-reset:
	python3 scripts/decimator_sim.py reset --strict

flow:
	python3 flow/decimator_flow.py $(if $(NUM_CORES),--cores $(NUM_CORES))

# both benches again on the routed netlist of the last `make flow` (zero delay)
DECIMATOR_NETLIST := build/flow/results/ihp-sg13g2/sidsm_decimator/base/6_final.v
.PHONY: rtl-gls
rtl-gls:
	python3 scripts/decimator_sim.py bench --strict --netlist $(DECIMATOR_NETLIST) --workdir build/decimator/gls_bench
	python3 scripts/decimator_sim.py reset --strict --netlist $(DECIMATOR_NETLIST) --workdir build/decimator/gls_reset
