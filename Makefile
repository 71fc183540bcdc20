PDK_ROOT ?= /opt/pdk
PDK ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all deps netlists run test signoff check clean

all: netlists

deps:
	python3 -m pip install -q -r requirements.txt

netlists: $(NETLISTS)

# many xschem runs may start at once under make -j, so keep undo in memory
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/xschem --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# the whole modulator at tt and +0.25 of full scale
run: deps netlists
	signoff sim signoff/sidsm.toml modulator_dc --corner tt --at dcin=0.25 --samples 0

test: deps
	python3 -m pytest -q tests

signoff: deps netlists
	signoff run signoff/sidsm.toml

# what CI runs: tests, the whole sign-off, and the list of what is still open
check: deps netlists
	python3 -m pytest -q tests
	signoff run signoff/sidsm.toml; status=$$?; \
	  echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
