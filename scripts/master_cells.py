#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# master_cells.py   writes the master mirror and injector schematics
# ------------------------------------------------------------------------------
import sys

from schematic import Sheet

SCRIPT = "scripts/master_cells.py"


def n(s, name, x, y, d, g, source, b, w, l, why, ng=1):
    s.mos("nmos", name, x, y, w, l, d, g, source, b, why, ng=ng)


def p(s, name, x, y, d, g, source, b, w, l, why, ng=1):
    s.mos("pmos", name, x, y, w, l, d, g, source, b, why, ng=ng)


LEGS = 17
LM = "40u"          # channel length of every matched mirror device
W_LEG = "2u"
W_UNIT = "66u"      # 33 fingers of a leg, a 3-stack adds the third
W_INJ = "6u"        # 3 fingers and a 3-stack, a tenth of an input unit
LC = "20u"          # nMOS cascodes run 5x the main density
W_CAS_PS = "0.4u"
W_CAS_PL = "0.4u"
LC_PL = "40u"
W_CAS_UNIT = "13.2u"
W_CAS_INJ = "1.2u"
PW_LEG = "2u"
PL_LEG = "20u"
PW_CAS = "2u"
PL_CAS = "2u"
PW_VCP = "1u"
PW_VBPI = "4u"
PL_VBPI = "10u"


def master():
    s = Sheet("sokbias_master", "master mirror with delay setting and injector line", SCRIPT)
    ports = ["VDD", "VSS", "IIN", "DSET1", "DSET0", "INJ_EN"]
    ports += ["PS%d" % i for i in range(LEGS)] + ["PL%d" % i for i in range(LEGS)]
    ports += ["NL%d" % i for i in range(LEGS)] + ["VBPI"]
    s.ports(ports)

    # delay-setting decode
    s.text(4700, -440, "Delay-setting decode")
    s.gate("or2_1", "x1", 4800, -360, {"A": "DSET1", "B": "DSET0", "X": "en1"},
           "unit 1 for DSET >= 1")
    s.gate("buf_1", "x2", 4800, -260, {"A": "DSET1", "X": "en2"}, "unit 2 for DSET >= 2")
    s.gate("and2_1", "x3", 4800, -160, {"A": "DSET1", "B": "DSET0", "X": "en3"},
           "unit 3 for DSET = 3")

    # input bank
    x0, y0 = 0, 0
    s.text(x0, y0 - 180, "Input bank, four equal units, DSET+1 conduct")
    enables = ["VDD", "en1", "en2", "en3"]
    for k in range(4):
        x = x0 + 1100 * k
        n(s, "MSW%dA" % k, x, y0 - 80, "IIN", enables[k], "iw%d" % k, "VSS", "0.3u", "1u",
          "two in series cut the off leakage at ff 70 C" if k else "always on, matches the drop of units 1 to 3")
        n(s, "MSW%dB" % k, x, y0 + 40, "iw%d" % k, enables[k], "ic%d" % k, "VSS", "0.3u", "1u",
          "small area, gate leakage at 1.3 V would add to the unit" if k else "second half of the switch")
        drain = "vgn" if k == 0 else "id%d" % k
        n(s, "MCI%d" % k, x, y0 + 160, "ic%d" % k, "IIN", drain, "VSS", W_CAS_UNIT, LC,
          "cascode diode, narrow fingers keep it saturated", ng=33)
        n(s, "MNI%d" % k, x, y0 + 280, drain, "vgn", "VSS", "VSS", W_UNIT, LM,
          "unit 0 drain is the vgn diode node" if k == 0 else "33 leg fingers, 2u wide like a leg", ng=33)
        n(s, "MTI%dA" % k, x + 650, y0 + 160, drain, "vgn", "it%d" % k, "VSS", W_LEG, LM,
          "3-stack adds a third of a leg")
        n(s, "MTI%dB" % k, x + 650, y0 + 280, "it%d" % k, "vgn", "iu%d" % k, "VSS", W_LEG, LM, "3-stack")
        n(s, "MTI%dC" % k, x + 650, y0 + 400, "iu%d" % k, "vgn", "VSS", "VSS", W_LEG, LM, "3-stack")

    # injector line
    y1 = 800
    s.text(x0, y1 - 300, "Injector line, 100 nA at every DSET, off unless INJ_EN")
    for k in range(4):
        x = x0 + 1100 * k
        n(s, "MSJ%dA" % k, x, y1 - 80, "jc", enables[k], "jw%d" % k, "VSS", "0.3u", "1u",
          "same decode and stack as the input bank")
        n(s, "MSJ%dB" % k, x, y1 + 40, "jw%d" % k, enables[k], "jc%d" % k, "VSS", "0.3u", "1u", "second half of the switch")
        n(s, "MCJ%d" % k, x, y1 + 160, "jc%d" % k, "IIN", "jd%d" % k, "VSS", W_CAS_INJ, LC,
          "cascode, input-unit density", ng=3)
        n(s, "MNJ%d" % k, x, y1 + 280, "jd%d" % k, "vgn", "VSS", "VSS", W_INJ, LM,
          "a tenth of an input unit, (DSET+1)/(DSET+1) cancels", ng=3)
        n(s, "MTJ%dA" % k, x + 650, y1 + 160, "jd%d" % k, "vgn", "jt%d" % k, "VSS", W_LEG, LM,
          "3-stack adds a third of a leg")
        n(s, "MTJ%dB" % k, x + 650, y1 + 280, "jt%d" % k, "vgn", "ju%d" % k, "VSS", W_LEG, LM, "3-stack")
        n(s, "MTJ%dC" % k, x + 650, y1 + 400, "ju%d" % k, "vgn", "VSS", "VSS", W_LEG, LM, "3-stack")
    xj = x0 + 4400
    n(s, "MEJ", xj, y1 + 40, "VBPI", "INJ_EN", "jc", "VSS", "1u", "0.5u", "INJ_EN switch, branch off in normal mode")
    p(s, "MPJ", xj, y1 - 160, "VBPI", "VBPI", "VDD", "VDD", PW_VBPI, PL_VBPI, "VBPI diode, 1:1 with each injector")
    p(s, "MPU", xj + 500, y1 - 160, "VBPI", "INJ_EN", "VDD", "VDD", "0.5u", "0.5u", "pulls VBPI to VDD when INJ_EN low")

    # pMOS branch for the NL legs and the pMOS cascode bias
    y2 = 1500
    s.text(x0, y2 - 260, "nMOS to pMOS branch, low-voltage pMOS cascode and its bias")
    for k in range(2):
        x = x0 + 1100 * k
        p(s, "MPD%d" % k, x, y2 - 200, "pds", "vgp", "VDD", "VDD", PW_LEG, PL_LEG, "NL diode unit, same as a leg")
        n(s, "MCD%d" % k, x, y2 + 160, "vgp", "IIN", "dd%d" % k, "VSS", W_CAS_PS, LC, "cascode, leg density")
        n(s, "MND%d" % k, x, y2 + 280, "dd%d" % k, "vgn", "VSS", "VSS", W_LEG, LM, "two leg units give 60 nA")
    p(s, "MPDC", x0, y2 - 40, "vgp", "vcp", "pds", "VDD", "4u", PL_CAS, "diode cascode, gate node vgp on its drain", ng=2)
    x = x0 + 1400
    p(s, "MPB", x, y2 - 40, "vcp", "vcp", "VDD", "VDD", PW_VCP, "20u", "high density sets 0.15 V across the pMOS legs")
    n(s, "MCB", x, y2 + 160, "vcp", "IIN", "bd", "VSS", W_CAS_PS, LC, "cascode, leg density")
    n(s, "MNB", x, y2 + 280, "bd", "vgn", "VSS", "VSS", W_LEG, LM, "one leg unit, 30 nA")

    # output legs
    y3 = 2300
    s.text(x0, y3 - 260, "Legs, one instance each so that every leg draws its own mismatch")
    for i in range(LEGS):
        x = x0 + 700 * i
        n(s, "MCS%d" % i, x, y3 - 120, "PS%d" % i, "IIN", "sm%d" % i, "VSS", W_CAS_PS, LC,
          "PS cascode" if i else "PS cascode, 5x main density")
        n(s, "MNS%d" % i, x, y3, "sm%d" % i, "vgn", "VSS", "VSS", W_LEG, LM,
          "PS leg" if i else "80 um2 for 1.5% at 7.5 nA, gm/Id near 30")
        n(s, "MCL%d" % i, x, y3 + 200, "PL%d" % i, "IIN", "lm%d" % i, "VSS", W_CAS_PL, LC_PL,
          "PL cascode" if i else "PL cascode, twice L at half current")
        n(s, "MNL%d" % i, x, y3 + 320, "lm%d" % i, "vgn", "ls%d" % i, "VSS", W_LEG, LM,
          "PL stack top" if i else "two leg units in series give 15 nA")
        n(s, "MNM%d" % i, x, y3 + 440, "ls%d" % i, "vgn", "VSS", "VSS", W_LEG, LM, "PL stack bottom")
        p(s, "MPN%d" % i, x, y3 + 640, "nm%d" % i, "vgp", "VDD", "VDD", PW_LEG, PL_LEG,
          "NL leg" if i else "NL leg, 40 um2")
        p(s, "MPC%d" % i, x, y3 + 760, "NL%d" % i, "vcp", "nm%d" % i, "VDD", PW_CAS, PL_CAS,
          "NL cascode")
    return s


def inject():
    s = Sheet("sokbias_inject", "switched test current into a photodiode node", SCRIPT)
    s.ports(["VDD", "VSS", "VBPI", "INJ", "PD"])
    p(s, "MP1", 0, 0, "x", "VBPI", "VDD", "VDD", PW_VBPI, PL_VBPI, "1:1 with the VBPI diode, 100 nA")
    n(s, "MN1", 0, 200, "x", "INJ", "PD", "VSS", "0.5u", "0.3u", "switch into PD, small for a small kick")
    n(s, "MN2", 400, 200, "x", "injb", "VSS", "VSS", "0.5u", "0.3u",
      "steers the current to VSS when off, so x never rises to VDD")
    s.gate("inv_1", "x1", 400, -100, {"A": "INJ", "Y": "injb"}, "INJ inverse for the dump switch")
    return s


if __name__ == "__main__":
    for sheet in (master(), inject()):
        sheet.write(sys.argv[1])
