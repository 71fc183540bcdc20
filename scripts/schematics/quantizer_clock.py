from sheet import Sheet

LENGTH = "0.13u"

BIAS = ("4u", "1u")
INPUT = ("1u", "1u")
LATCH = ("1u", "0.15u")
RESET = ("1u", LENGTH)

SWITCH_DRIVER = ("2u", "4u")
C1_DRIVER = ("3u", "6u")
DELAY = ("0.5u", "0.5u")
DELAY_LENGTH = "0.6u"


def inverter(sheet, name, a, y, wn, wp, note, length=LENGTH):
    sheet.mos("pmos", f"MP{name}", wp, length, f"{y} {a} dvdd dvdd", note)
    sheet.mos("nmos", f"MN{name}", wn, length, f"{y} {a} dvss dvss", note)


def comparator():
    sheet = Sheet()
    sheet.port("io", "avdd", "avss", "dvdd", "dvss")
    sheet.port("in", "inp", "inn", "k", "kb")
    sheet.port("io", "ib")
    sheet.port("in", "vx")
    sheet.port("out", "out")
    sheet.note("the register d pin loads only the nor latch: a load on one side of the regenerative pair\n"
               "shifts the threshold by several nA")
    sheet.note("the nor latch keeps out through reset, so a decision stands until the next one")
    sheet.note("k and vx are not used: the reset needs only kb, and the inputs sit at the diode level")

    # input stage
    sheet.mos("pmos", "MB1", *BIAS, "ib ib avdd avdd", "bias diode unit, 7 uA")
    sheet.mos("pmos", "MB2", *BIAS, "ib ib avdd avdd", "bias diode unit, 7 uA")
    sheet.mos("pmos", "MS1", *BIAS, "inp ib avdd avdd", "input bias: one unit, 7 uA")
    sheet.mos("pmos", "MS2", *BIAS, "inn ib avdd avdd", "input bias: one unit, 7 uA")
    sheet.mos("nmos", "MI1", *INPUT, "inp inp avss avss", "input load near vx at 7 uA")
    sheet.mos("nmos", "MI2", *INPUT, "inn inn avss avss", "input load near vx at 7 uA")

    # latch
    sheet.mos("nmos", "MM1", *INPUT, "latp inp avss avss", "unity copy into the latch")
    sheet.mos("nmos", "MM2", *INPUT, "latn inn avss avss", "unity copy into the latch")
    sheet.mos("pmos", "ML1", *LATCH, "latp latn avdd avdd", "regeneration, small load")
    sheet.mos("pmos", "ML2", *LATCH, "latn latp avdd avdd", "regeneration, small load")
    sheet.mos("pmos", "MR1", *RESET, "latp kb avdd avdd", "reset to avdd")
    sheet.mos("pmos", "MR2", *RESET, "latn kb avdd avdd", "reset to avdd")
    inverter(sheet, "O1", "latp", "setp", "0.3u", "0.6u", "small equal load on the latch")
    inverter(sheet, "O2", "latn", "setn", "0.3u", "0.6u", "small equal load on the latch")

    # nor latch
    sheet.mos("pmos", "MPQ1", "1u", LENGTH, "qx setn dvdd dvdd", "series pair, register d pin")
    sheet.mos("pmos", "MPQ2", "1u", LENGTH, "out outb qx dvdd", "series pair, register d pin")
    sheet.mos("nmos", "MNQ1", "0.5u", LENGTH, "out setn dvss dvss", "register d pin")
    sheet.mos("nmos", "MNQ2", "0.5u", LENGTH, "out outb dvss dvss", "register d pin")
    sheet.mos("pmos", "MPQ3", "1u", LENGTH, "qy setp dvdd dvdd", "series pair, mirror of the out side")
    sheet.mos("pmos", "MPQ4", "1u", LENGTH, "outb out qy dvdd", "series pair, mirror of the out side")
    sheet.mos("nmos", "MNQ3", "0.5u", LENGTH, "outb setp dvss dvss", "mirror of the out side")
    sheet.mos("nmos", "MNQ4", "0.5u", LENGTH, "outb out dvss dvss", "mirror of the out side")

    sheet.wire_load("Cw1", "5f", "inp avss", "wire estimate")
    sheet.wire_load("Cw2", "5f", "inn avss", "wire estimate")
    sheet.wire_load("Cw3", "2f", "latp avss", "wire estimate")
    sheet.wire_load("Cw4", "2f", "latn avss", "wire estimate")
    return sheet


def clockgen():
    sheet = Sheet()
    sheet.port("io", "dvdd", "dvss")
    sheet.port("in", "phi1", "phi2", "rst")
    sheet.port("out", "s1", "s1b", "s2", "s2b", "ra", "rab", "c1", "c1b", "k", "kb", "ck", "rstb")
    sheet.note("c1 rises with a but falls only after the delayed copy ad, so the sampling switches open\n"
               "about 0.6 ns before the summing-node switches")

    # reset
    inverter(sheet, "R0", "rst", "rsn", "0.3u", "0.6u", "local reset only")
    inverter(sheet, "R1", "rsn", "ra", "1u", "2u", "s/h-a reset switches")
    inverter(sheet, "R2", "ra", "rab", "1u", "2u", "s/h-a reset switches")
    inverter(sheet, "R3", "ra", "rstb", "0.3u", "0.6u", "one register pin")

    # phi1 gate
    sheet.mos("pmos", "MPA1", "1u", LENGTH, "n1 phi1 dvdd dvdd", "drives two stages")
    sheet.mos("pmos", "MPA2", "1u", LENGTH, "n1 rsn dvdd dvdd", "drives two stages")
    sheet.mos("nmos", "MNA1", "1u", LENGTH, "n1 phi1 na dvss", "series pair, drives two stages")
    sheet.mos("nmos", "MNA2", "1u", LENGTH, "na rsn dvss dvss", "series pair, drives two stages")
    inverter(sheet, "S1", "n1", "s1", *SWITCH_DRIVER, "150 fF in about 0.3 ns")
    inverter(sheet, "A", "n1", "a", "0.6u", "1.2u", "fans out to three gates")
    inverter(sheet, "S1B", "a", "s1b", *SWITCH_DRIVER, "150 fF in about 0.3 ns")

    # early opening
    inverter(sheet, "D1", "a", "d1", *DELAY, "long channel sets the c1 lag", length=DELAY_LENGTH)
    inverter(sheet, "D2", "d1", "ad", *DELAY, "long channel sets the c1 lag", length=DELAY_LENGTH)
    sheet.mos("pmos", "MPE1", "2u", LENGTH, "cx a dvdd dvdd", "series pair, drives c1 stages")
    sheet.mos("pmos", "MPE2", "2u", LENGTH, "c1n ad cx dvdd", "series pair, drives c1 stages")
    sheet.mos("nmos", "MNE1", "0.6u", LENGTH, "c1n a dvss dvss", "drives c1 stages")
    sheet.mos("nmos", "MNE2", "0.6u", LENGTH, "c1n ad dvss dvss", "drives c1 stages")
    inverter(sheet, "C1", "c1n", "c1", *C1_DRIVER, "250 fF in about 0.3 ns")
    inverter(sheet, "CX", "c1n", "c1x", "1u", "2u", "predriver for c1b")
    inverter(sheet, "C1B", "c1x", "c1b", *C1_DRIVER, "250 fF in about 0.3 ns")

    # phi2 gate
    sheet.mos("pmos", "MPB1", "2u", LENGTH, "bx phi2 dvdd dvdd", "series pair, drives two stages")
    sheet.mos("pmos", "MPB2", "2u", LENGTH, "n2 rst bx dvdd", "series pair, drives two stages")
    sheet.mos("nmos", "MNB1", "0.5u", LENGTH, "n2 phi2 dvss dvss", "drives two stages")
    sheet.mos("nmos", "MNB2", "0.5u", LENGTH, "n2 rst dvss dvss", "drives two stages")
    inverter(sheet, "S2", "n2", "s2", *SWITCH_DRIVER, "150 fF in about 0.3 ns")
    inverter(sheet, "BX", "n2", "s2x", "0.6u", "1.2u", "predriver for s2b")
    inverter(sheet, "S2B", "s2x", "s2b", *SWITCH_DRIVER, "150 fF in about 0.3 ns")

    # comparator reset and register clock
    inverter(sheet, "K", "phi2", "k", "0.8u", "1.6u", "50 fF comparator reset")
    inverter(sheet, "KB", "k", "kb", "0.8u", "1.6u", "50 fF comparator reset")
    inverter(sheet, "CK", "phi2", "ck", "0.5u", "1u", "one register clock pin")

    sheet.wire_load("Cw1", "5f", "s1 dvss", "wire estimate")
    sheet.wire_load("Cw2", "5f", "s1b dvss", "wire estimate")
    sheet.wire_load("Cw3", "5f", "c1 dvss", "wire estimate")
    sheet.wire_load("Cw4", "5f", "c1b dvss", "wire estimate")
    return sheet


CELLS = {"comparator": comparator, "clockgen": clockgen}
