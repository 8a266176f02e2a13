#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reference_cells.py   writes the reference and test mirror schematics
# ------------------------------------------------------------------------------
import sys

from schematic import Sheet

SCRIPT = "scripts/reference_cells.py"


def reference():
    s = Sheet("sokbias_ref", "beta-multiplier current reference with trim and start-up", SCRIPT)
    s.ports(["VDD", "VSS", "TRIM3", "TRIM2", "TRIM1", "TRIM0", "IOUT", "VBP", "VBPC"])

    # core mirror
    s.mos("pmos", "MP1", 200, 0, "10u", "5u", "NG", "VBP", "VDD", "VDD", "core mirror, same W/L as the output copy")
    s.mos("pmos", "MP2", 700, 0, "10u", "5u", "VBP", "VBP", "VDD", "VDD", "diode of VBP, matched to MP1 and both copies")

    # split-length nMOS pair, ratio 8
    s.mos("nmos", "M1T", 200, 200, "40u", "2u", "NG", "NG", "NMID1", "VSS", "upper half, 8x W/L holds NMID1 near 2 UT")
    s.mos("nmos", "M1B", 200, 400, "10u", "4u", "NMID1", "NG", "VSS", "VSS", "unit, weak inversion at 1 uA")
    s.mos("nmos", "M2T", 700, 200, "40u", "2u", "VBP", "NG", "NMID2", "VSS", "upper half, keeps VDD off the drains of M2B", m=8)
    s.mos("nmos", "M2B", 700, 400, "10u", "4u", "NMID2", "NG", "RSRC", "VSS", "K=8 units", m=8)

    # resistor and trim
    s.res("R0", 700, 600, "0.5e-6", "107e-6", "RSRC", "RT8", "VSS", "fixed part, code 1000 gives 1 uA at tt")
    s.res("R8", 700, 800, "0.5e-6", "28.8e-6", "RT8", "RT4", "VSS", "8 units")
    s.res("R4", 700, 1000, "0.5e-6", "14.4e-6", "RT4", "RT2", "VSS", "4 units")
    s.res("R2", 700, 1200, "0.5e-6", "7.2e-6", "RT2", "RT1", "VSS", "2 units")
    s.res("R1", 700, 1400, "0.5e-6", "3.6e-6", "RT1", "VSS", "VSS", "unit of 1.9 kOhm, about 3% of current")
    s.mos("nmos", "MS8", 1200, 800, "5u", "0.13u", "RT8", "TRIM3", "RT4", "VSS", "shorts R8, Ron well below one unit")
    s.mos("nmos", "MS4", 1200, 1000, "5u", "0.13u", "RT4", "TRIM2", "RT2", "VSS", "shorts R4")
    s.mos("nmos", "MS2", 1200, 1200, "5u", "0.13u", "RT2", "TRIM1", "RT1", "VSS", "shorts R2")
    s.mos("nmos", "MS1", 1200, 1400, "5u", "0.13u", "RT1", "TRIM0", "VSS", "VSS", "shorts R1")

    # cascode bias
    s.mos("nmos", "MNB", 1200, 200, "1u", "4u", "VBPC", "NG", "VSS", "VSS", "about 0.1 uA for the cascode bias")
    s.mos("pmos", "MPC", 1200, 0, "0.3u", "10u", "VBPC", "VBPC", "VDD", "VDD", "W/L=0.3/10 leaves 0.12 V on the output device")

    # output copy
    s.mos("pmos", "MPO", 1700, 0, "10u", "5u", "OUTSRC", "VBP", "VDD", "VDD", "50 um2, matched to the test mirror")
    s.mos("pmos", "MCO", 1700, 200, "20u", "1u", "IOUT", "VBPC", "OUTSRC", "VDD", "cascode in weak inversion")

    # start-up
    s.mos("pmos", "MSU", 2200, 0, "0.15u", "150u", "START", "VSS", "VDD", "VDD", "W/L=0.15/150 pulls up with under 50 nA")
    s.mos("nmos", "MSD", 2200, 200, "10u", "4u", "START", "NG", "VSS", "VSS", "copy of M1B, clamps START once the core runs")
    s.mos("nmos", "MSK", 2200, 400, "0.5u", "1u", "VBP", "START", "NG", "VSS", "kick from VBP into NG while START is high")
    return s


def test_mirror():
    s = Sheet("sokbias_testmirror", "cascoded 1:1 copy of the reference to the tester pin", SCRIPT)
    s.ports(["VDD", "VBP", "VBPC", "IPIN"])
    s.mos("pmos", "MPO", 200, 0, "10u", "5u", "PINSRC", "VBP", "VDD", "VDD", "50 um2, matched to the IOUT copy")
    s.mos("pmos", "MCO", 200, 200, "20u", "1u", "IPIN", "VBPC", "PINSRC", "VDD", "cascode in weak inversion, pin up to 0.8 V")
    return s


if __name__ == "__main__":
    for sheet in (reference(), test_mirror()):
        sheet.write(sys.argv[1])
