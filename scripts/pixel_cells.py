#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pixel_cells.py   writes the pixel and pixbias schematics
# ------------------------------------------------------------------------------
import sys

from schematic import Sheet

SCRIPT = "scripts/pixel_cells.py"

# sizes shared by the pair devices of pixel and pixbias
SIZE = {
    "ps": ("2u", "20u"),
    "pl": ("2u", "10u"),
    "n": ("0.5u", "40u"),
    "photo": ("0.35u", "14u"),
    "inv_p": ("0.15u", "4u"),
    "inv_n": ("0.15u", "1u"),
    "starve": ("0.15u", "15u"),
    "rsw": ("0.3u", "0.5u"),
}
CAP = {"F": ("4.6u", "4.6u"), "FP": ("4.6u", "4.6u"), "R": ("5.2u", "5.2u")}


def pixbias():
    s = Sheet("sokbias_pixbias", "diode loads of one pixel", SCRIPT)
    s.ports(["VDD", "VSS", "PS", "PL", "NL"])
    w, l = SIZE["ps"]
    s.mos("pmos", "M1", 0, 0, w, l, "PS", "PS", "VDD", "VDD", "partner of the F load, 40 um2 for 1.2% pair match")
    w, l = SIZE["pl"]
    s.mos("pmos", "M2", 400, 0, w, l, "PL", "PL", "VDD", "VDD", "partner of the F' load")
    w, l = SIZE["n"]
    s.mos("nmos", "M3", 800, 0, w, l, "NL", "NL", "VSS", "VSS", "partner of the R load, L=40u against nMOS DIBL")
    return s


def inverter(s, index, x, y, inp, out, note):
    wp, lp = SIZE["inv_p"]
    wn, ln = SIZE["inv_n"]
    ws, ls = SIZE["starve"]
    mid = out + "_S"
    s.mos("pmos", "M%sP" % index, x, y, wp, lp, out, inp, "VDD", "VDD", note)
    s.mos("nmos", "M%sN" % index, x, y + 120, wn, ln, out, inp, mid, "VSS", "switch")
    s.mos("nmos", "M%sS" % index, x, y + 240, ws, ls, mid, "VN", "VSS", "VSS", "starve from VN caps the crowbar near 1.3 I_n")


def pixel():
    s = Sheet("sokbias_pixel", "motion pixel with delay filters F, F' and R", SCRIPT)
    s.ports(["VDD", "VSS", "PD", "VPS", "VPL", "VN", "FPN", "FP", "DIR"])

    # photodiode load and the two nMOS stages
    w, l = SIZE["photo"]
    s.mos("nmos", "M1", 0, 0, w, l, "PD", "PD", "VSS", "VSS", "photodiode load, W/L=1/40 lifts dark PD, 4.9 um2 keeps the PD turn-off short")
    s.mos("nmos", "M2", 400, 0, w, l, "F", "PD", "VSS", "VSS", "F stage, ratio 1")
    s.mos("nmos", "M3", 800, 0, w, l, "FP", "PD", "VSS", "VSS", "F' stage, ratio 2 with M4")
    s.mos("nmos", "M4", 1200, 0, w, l, "FP", "PD", "VSS", "VSS", "F' stage, separate unit")

    # loads
    w, l = SIZE["ps"]
    s.mos("pmos", "M5", 400, -200, w, l, "F", "VPS", "VDD", "VDD", "F load, matched to the PS diode")
    w, l = SIZE["pl"]
    s.mos("pmos", "M6", 800, -200, w, l, "FP", "VPL", "VDD", "VDD", "F' load, matched to the PL diode")

    # R stage
    w, l = SIZE["rsw"]
    s.mos("pmos", "M7", 1600, -200, w, l, "R", "FPB", "VDD", "VDD", "R switch, on in the dark")
    w, l = SIZE["n"]
    s.mos("nmos", "M8", 1600, 0, w, l, "R", "VN", "VSS", "VSS", "R load, matched to the NL diode")
    w, l = SIZE["rsw"]
    s.mos("pmos", "M9", 2000, -200, w, l, "VDD", "FB", "VDD", "VDD", "dummy, equals the M7 gate load on FB")

    # node capacitors
    w, l = CAP["F"]
    s.cap("C1", 400, 200, w, l, "F", "VSS", "F node to 50 fF with gate and junction load")
    w, l = CAP["FP"]
    s.cap("C2", 800, 200, w, l, "FP", "VSS", "F' node to 50 fF")
    w, l = CAP["R"]
    s.cap("C3", 1600, 200, w, l, "R", "VSS", "R node to 50 fF")

    # starved inverters on the slow nodes
    inverter(s, "I1", 0, 500, "F", "FB", "long pMOS sets the trip")
    inverter(s, "I2", 400, 500, "FP", "FPB", "inverter on F'")
    inverter(s, "I3", 800, 500, "R", "RB", "inverter on R")
    inverter(s, "I4", 1200, 500, "FPN", "FPNB", "inverter on the neighbour F'")
    wp, lp = SIZE["inv_p"]
    wn, ln = SIZE["inv_n"]
    s.mos("pmos", "MD1", 1600, 500, wp, lp, "VDD", "F", "VDD", "VDD", "dummy gate, matches the neighbour load on F'")
    s.mos("nmos", "MD2", 1600, 620, wn, ln, "VSS", "F", "VSS", "VSS", "dummy gate, passes no current")

    # logic on inverted signals
    s.gate("xor2_1", "x1", 400, 1000, {"A": "FB", "B": "RB", "X": "T"}, "T = F xor R")
    s.gate("xor2_1", "x2", 800, 1000, {"A": "FPB", "B": "FPNB", "X": "S"}, "S = F' xor FPN")
    s.gate("and2_1", "x3", 1200, 1000, {"A": "T", "B": "S", "X": "DIR"}, "direction output")
    return s



if __name__ == "__main__":
    for sheet in (pixbias(), pixel()):
        sheet.write(sys.argv[1])
