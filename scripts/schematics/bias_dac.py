from sheet import Sheet

UNIT = ("8u", "4u")
CASCODE = ("64u", "4u")
PMOS_UNIT = ("16u", "4u")
PMOS_CASCODE = ("16u", "2u")
SWITCH = ("3u", "0.13u")


def bias():
    sheet = Sheet()
    sheet.port("io", "avdd", "avss")
    sheet.port("in", "iref")
    sheet.port("out", "vx", "vcrf", "vbn", "vbcn", "vbp", "vbcp")
    sheet.port("io", "ib1a", "ib1b", "ib2a", "ib2b", "ibcmp", "ibdump")

    # reference diode
    sheet.mos("nmos", "M1", *UNIT, "yref vbn avss avss", "unit sink: same device as the dac sink", at=(0, 300))
    sheet.mos("nmos", "M2", *CASCODE, "iref vbcn yref avss", "cascode: same as the dac cascode", at=(0, 150))
    sheet.rppd("R1", "2u", "0.5u", "iref vbn", "gate link: 100 ohm, carries no dc", at=(0, 0))

    # cascode gates: vbcn0 serves only the two sinks that set the pmos bias, so nothing loops back
    for i in range(4):
        top = "avdd" if i == 0 else f"rbn{i}"
        bottom = "vbcn0" if i == 3 else f"rbn{i + 1}"
        sheet.rppd(f"R{2 + i}", "0.5u", "26u", f"{top} {bottom}", "feed: 14 uA from avdd" if i == 0 else "",
                   at=(300, -300 + 100 * i))
    sheet.mos("nmos", "M3", "3u", "2u", "vbcn0 vbcn0 avss avss", "diode: internal cascode gate", at=(300, 150))
    sheet.mos("pmos", "M40", *PMOS_UNIT, "ypc vbp avdd avdd", "pmos unit: 7 uA into the cascode diode",
              at=(2800, -300))
    sheet.mos("pmos", "M41", *PMOS_CASCODE, "vbcn vbcp ypc avdd", "pmos cascode: as in the dac", at=(2800, -150))
    sheet.mos("nmos", "M42", "1u", "2u", "vbcn vbcn avss avss", "diode: puts the sink drains near 0.23 V",
              at=(2800, 150))

    # pmos reference
    sheet.mos("pmos", "M4", *PMOS_UNIT, "ypref vbp avdd avdd", "pmos unit: 7 uA, as in the dac", at=(600, -300))
    sheet.mos("pmos", "M5", *PMOS_CASCODE, "vbp vbcp ypref avdd", "pmos cascode: as in the dac", at=(600, -150))
    sheet.mos("pmos", "M6", *PMOS_UNIT, "ypref vbp avdd avdd", "pmos unit: second of the pair", at=(800, -300))
    sheet.mos("pmos", "M7", *PMOS_CASCODE, "vbp vbcp ypref avdd", "pmos cascode: second of the pair",
              at=(800, -150))
    sheet.mos("nmos", "M8", *CASCODE, "vbp vbcn0 ynp avss", "cascode: unit copy", at=(700, 150))
    sheet.mos("nmos", "M9", *UNIT, "ynp vbn avss avss", "unit copy: 14 uA for the pair", at=(700, 300))

    # pmos cascode gate
    sheet.mos("pmos", "M10", "2u", "2u", "vbcp vbcp avdd avdd", "diode: puts the pmos drains 0.28 V below avdd",
              at=(1000, -300))
    sheet.mos("nmos", "M11", *CASCODE, "vbcp vbcn0 ynb avss", "cascode: unit copy", at=(1000, 150))
    sheet.mos("nmos", "M12", *UNIT, "ynb vbn avss avss", "unit copy: 14 uA", at=(1000, 300))

    # unit sinks
    x = 1300
    n = 13
    for pin in ("ib1a", "ib1b", "ibcmp", "ibdump"):
        sheet.mos("nmos", f"M{n}", *CASCODE, f"{pin} vbcn y{pin} avss", "cascode: unit copy", at=(x, 150))
        sheet.mos("nmos", f"M{n + 1}", *UNIT, f"y{pin} vbn avss avss", "unit copy: 14 uA", at=(x, 300))
        n += 2
        x += 250

    # quarter sinks, four units in series
    for pin in ("ib2a", "ib2b"):
        sheet.mos("nmos", f"M{n}", "16u", "4u", f"{pin} vbcn y{pin} avss", "cascode: quarter width at quarter current",
                  at=(x, 150))
        n += 1
        nodes = [f"y{pin}", f"{pin}s3", f"{pin}s2", f"{pin}s1", "avss"]
        for k in range(4):
            sheet.mos("nmos", f"M{n}", *UNIT, f"{nodes[k]} vbn {nodes[k + 1]} avss",
                      "series unit: 3.5 uA from four in series" if k == 0 else "", at=(x, 300 + 150 * k))
            n += 1
        x += 250

    # vx and vcrf divider: 27 equal units, vcrf at 7, vx at 10
    nodes = ["avss"] + [f"d{i}" for i in range(1, 27)] + ["avdd"]
    nodes[7] = "vcrf"
    nodes[10] = "vx"
    for i in range(27):
        sheet.rppd(f"R{6 + i}", "0.5u", "8u", f"{nodes[i + 1]} {nodes[i]}",
                   "divider: 27 units of 4.3 kohm, ratios 7/27 and 10/27 of avdd" if i == 0 else "",
                   at=(-600, 900 - 100 * i))

    # decoupling
    sheet.cap_cmim("C1", "40u", "40u", "vx avss", "vx: 2.4 pF against clock kicks", at=(-300, 600))
    sheet.cap_cmim("C2", "40u", "40u", "vx avss", "vx: second half", at=(-300, 750))
    sheet.cap_cmim("C3", "30u", "30u", "vcrf avss", "vcrf: 1.3 pF", at=(-300, 900))
    sheet.cap_cmim("C4", "25u", "25u", "vbcn avss", "vbcn: 0.9 pF against steering kicks", at=(300, 450))
    sheet.cap_cmim("C5", "25u", "25u", "avdd vbcp", "vbcp: 0.9 pF to avdd", at=(1000, -500))
    sheet.cap_cmim("C6", "25u", "25u", "avdd vbp", "vbp: 0.9 pF to avdd", at=(700, -500))

    sheet.wire_load("Cw1", "20f", "vx avss", "wire estimate, a dozen gates", at=(-100, 600))
    sheet.wire_load("Cw2", "20f", "vbn avss", "wire estimate, all sinks", at=(-100, 750))
    sheet.wire_load("Cw3", "20f", "vbcn avss", "wire estimate, all cascodes", at=(-100, 900))
    sheet.wire_load("Cw4", "10f", "vbp avss", "wire estimate", at=(1200, -500))
    sheet.wire_load("Cw5", "10f", "vbcp avss", "wire estimate", at=(1300, -500))
    sheet.wire_load("Cw6", "10f", "vcrf avss", "wire estimate", at=(-100, 1050))
    return sheet


def dac_unit():
    sheet = Sheet()
    sheet.port("io", "avdd", "avss", "outp", "outn")
    sheet.port("in", "d", "db", "vbn", "vbcn", "vbp", "vbcp")

    sheet.mos("pmos", "M1", *PMOS_UNIT, "ypp vbp avdd avdd", "source: 7 uA at w/l 4, matches the bias pmos diode",
              at=(0, -400))
    sheet.mos("pmos", "M2", *PMOS_CASCODE, "outp vbcp ypp avdd", "cascode: long for output resistance",
              at=(0, -250))
    sheet.mos("pmos", "M3", *PMOS_UNIT, "ypn vbp avdd avdd", "source: same as M1", at=(400, -400))
    sheet.mos("pmos", "M4", *PMOS_CASCODE, "outn vbcp ypn avdd", "cascode: same as M2", at=(400, -250))

    sheet.mos("nmos", "M5", *SWITCH, "outp d z avss", "steering: 1 kohm on, 0.4 um2 of gate", at=(0, 0))
    sheet.mos("nmos", "M6", *SWITCH, "outn db z avss", "steering: same as M5", at=(400, 0))
    sheet.mos("nmos", "M7", *CASCODE, "z vbcn y avss", "cascode: weak inversion, 8 fingers of 8 um", at=(200, 200))
    sheet.mos("nmos", "M8", *UNIT, "y vbn avss avss", "sink: 14 uA, copy of the bias unit", at=(200, 350))

    sheet.wire_load("Cw1", "10f", "outp avss", "wire estimate to the summing node", at=(700, -200))
    sheet.wire_load("Cw2", "10f", "outn avss", "wire estimate to the summing node", at=(800, -200))
    return sheet


def dump():
    sheet = Sheet()
    sheet.port("io", "avdd", "avss")
    sheet.port("in", "vx")
    sheet.port("io", "ib", "dump")

    # reference and sources
    sheet.mos("pmos", "M1", "8u", "2u", "ib ib avdd avdd", "diode: 14 uA sunk by the bias", at=(0, -300))
    sheet.mos("pmos", "M2", "8u", "2u", "g ib avdd avdd", "follower current: 14 uA", at=(300, -300))
    sheet.mos("pmos", "M3", "1u", "2u", "tail ib avdd avdd", "amplifier tail: 1.75 uA", at=(600, -300))
    sheet.mos("pmos", "M4", "1u", "2u", "vg ib avdd avdd", "level shift current: 1.75 uA", at=(900, -300))
    sheet.mos("pmos", "M5", "1u", "2u", "h ib avdd avdd", "level shift current: 1.75 uA", at=(1200, -300))

    # flipped voltage follower
    sheet.mos("nmos", "M6", "16u", "0.5u", "g vg dump avss", "follower: weak inversion for gm", at=(300, 0))
    sheet.mos("nmos", "M7", "4u", "0.5u", "dump sg avss avss", "shunt: w/l 8, takes the positive steps",
              at=(300, 400))
    sheet.mos("nmos", "M15", "4u", "0.5u", "avdd g sg avss",
              "level shift: keeps g one vgs above the shunt gate, so the follower stays saturated", at=(100, 200))
    sheet.mos("nmos", "M16", "2u", "2u", "sg nb avss avss", "level shift current: 3.5 uA", at=(100, 400))
    sheet.mos("pmos", "M17", "1u", "2u", "nb ib avdd avdd", "nmos bias current: 1.75 uA", at=(1500, -300))
    sheet.mos("nmos", "M18", "1u", "2u", "nb nb avss avss", "nmos bias diode", at=(1500, -150))

    # pmos half of the push-pull
    sheet.mos("pmos", "M8", "8u", "0.5u", "avss sg h h", "level shift: own well, shunt gate up by one vsg",
              at=(1200, 0))
    sheet.mos("pmos", "M9", "16u", "0.5u", "dump h avdd avdd", "source: takes the negative steps, weak at rest",
              at=(1500, 0))

    # slow amplifier that trims vg so that dump sits at vx
    sheet.mos("pmos", "M10", "8u", "1u", "o1 dump tail avdd", "input pair: dump side", at=(600, 0))
    sheet.mos("pmos", "M11", "8u", "1u", "om vx tail avdd", "input pair: vx side", at=(800, 0))
    sheet.mos("nmos", "M12", "2u", "2u", "o1 om avss avss", "mirror load", at=(600, 200))
    sheet.mos("nmos", "M13", "2u", "2u", "om om avss avss", "mirror load: diode", at=(800, 200))
    sheet.mos("pmos", "M14", "2u", "0.5u", "avss o1 vg avdd", "level shift: o1 up to the follower gate", at=(900, 0))

    sheet.cap_cmim("C1", "35u", "35u", "o1 avss", "dominant pole of the trim loop, 1.8 pF", at=(600, 400))
    sheet.cap_cmim("C2", "10u", "10u", "g avss", "follower loop compensation", at=(300, 600))
    sheet.wire_load("Cw1", "20f", "dump avss", "wire estimate to the pin and dac switches", at=(1500, 300))
    return sheet


CELLS = {"bias": bias, "dac_unit": dac_unit, "dump": dump}
