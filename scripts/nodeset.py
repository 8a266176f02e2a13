# ------------------------------------------------------------------------------
# nodeset.py   writes the dark-state nodeset of the row benches
# ------------------------------------------------------------------------------
"""Write benches/row_nodeset.spice, the dark state of the row as .nodeset lines.

Newton from zero misses the operating point of the row, and at DSET 3 with
mismatch gmin and source stepping miss it as well, which leaves ngspice's
transient fallback. A guess near the dark state lets Newton converge
directly. Logic nodes sit at their rails, and the bias nodes at their
values at tt, 1.2 V, set between DSET 0 and DSET 3 by the delay setting;
nodes on the supply side follow vdd. Master nodes carry the names of the
drawn master's labels.
"""

import pathlib

PIXELS = 17
UNITS = 3
LEGS = 17
OUT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "row_nodeset.spice"

# pixel nodes in the dark
PIXEL_HIGH = ("f", "r", "fbi", "fpbi", "rbi", "fpnbi", "dg")
PIXEL_LOW = ("fb", "fpb", "rb", "fpnb", "fb_s", "fpb_s", "rb_s", "fpnb_s",
             "fbr", "fpbr", "rbr", "fpnbr", "swg", "t", "s", "da")

# row bias lines: (node, value at DSET 0, value at DSET 3, from vdd)
BIAS = (
    ("xrow.iin",  0.504, 0.361, False),
    ("xrow.vbp",  0.435, 0.435, True),
    ("xrow.vbpc", 0.546, 0.546, True),
    ("xrow.vbpi", 0.0,   0.0,   True),
)
LEG_LINES = (
    ("ps", 0.403, 0.333, True),
    ("pl", 0.367, 0.307, True),
    ("nl", 0.250, 0.176, False),
)

# master: always-on nodes, and the leg and unit nodes
MASTER = (
    ("bd",   0.212, 0.154, False),
    ("ic0",  0.458, 0.353, False),
    ("iw0",  0.480, 0.357, False),
    ("vgn",  0.208, 0.149, False),
    ("vcp",  0.443, 0.359, True),
    ("vgp",  0.376, 0.314, True),
    ("pds",  0.130, 0.100, True),
)
MASTER_LEGS = (
    ("lm", 0.212, 0.154, False),
    ("sm", 0.212, 0.154, False),
    ("nm", 0.131, 0.100, True),
)
# unit k conducts from DSET k on, its decode output en[k] high: (node, value
# when on); off it sits low
MASTER_UNITS = (
    ("ic", 0.353),
    ("iw", 0.357),
    ("id", 0.148),
    ("it", 0.033),
    ("iu", 0.013),
)

# switch midpoints of the units and the injector bank, near ground
MASTER_SWITCHES = ("jc", "jc0", "jd0", "jw0")
MASTER_UNIT_SWITCHES = ("jc", "jd", "jt", "ju", "jw")


def level(low, high, supply_side):
    """A value that moves from its DSET 0 to its DSET 3 figure with the setting."""
    text = "%.3f+(%.3f)*dset/3" % (low, high - low)
    return "{vdd-(%s)}" % text if supply_side else "{%s}" % text


def lines():
    out = []

    out.append("* reference output and injector line")
    out.append(".nodeset " + " ".join("v(%s)=%s" % (node, level(low, high, side))
                                      for node, low, high, side in BIAS))

    out.append("* pixel bias lines")
    for name, low, high, side in LEG_LINES:
        value = level(low, high, side)
        out.append(".nodeset " + " ".join("v(xrow.%s%d)=%s" % (name, k, value) for k in range(LEGS)))

    out.append("* master")
    out.append(".nodeset " + " ".join("v(xrow.xmaster.%s)=%s" % (node, level(low, high, side))
                                      for node, low, high, side in MASTER))
    for name, low, high, side in MASTER_LEGS:
        value = level(low, high, side)
        out.append(".nodeset " + " ".join("v(xrow.xmaster.%s[%d])=%s" % (name, k, value)
                                          for k in range(LEGS)))
    out.append(".nodeset " + " ".join("v(xrow.xmaster.en[%d])={dset>=%d ? vdd : 0}" % (k, k)
                                      for k in range(1, UNITS + 1)))
    out.append(".nodeset " + " ".join("v(xrow.xmaster.%s)=0" % node for node in MASTER_SWITCHES))
    out.append(".nodeset " + " ".join("v(xrow.xmaster.%s[%d])=0" % (name, k)
                                      for name in MASTER_UNIT_SWITCHES for k in range(1, UNITS + 1)))
    for name, on in MASTER_UNITS:
        out.append(".nodeset " + " ".join("v(xrow.xmaster.%s[%d])={dset>=%d ? %.3f : 0}" % (name, k, k, on)
                                          for k in range(1, UNITS + 1)))

    out.append("* photodiodes and pixels, dark")
    out.append(".nodeset " + " ".join("v(pd%d)=0.09" % k for k in range(PIXELS)))
    out.append(".nodeset " + " ".join("v(xrow.fp%d)={vdd}" % k for k in range(PIXELS)))
    for k in range(PIXELS):
        high = " ".join("v(xrow.xpix%d.%s)={vdd}" % (k, node) for node in PIXEL_HIGH)
        low = " ".join("v(xrow.xpix%d.%s)=0" % (k, node) for node in PIXEL_LOW)
        out.append(".nodeset %s %s" % (high, low))
    out.append("* copy of a neighbour's FPN input on FP0")
    out.append(".nodeset v(xrow.fpd0b)=0 v(xrow.fpd0s)=0 v(xrow.fpd0i)={vdd}")
    out.append(".nodeset " + " ".join("v(dir%d)=0" % k for k in range(PIXELS - 1)))
    return out


def main():
    banner = ["* " + "-" * 78,
              "* row_nodeset.spice   dark state of the row, written by scripts/nodeset.py",
              "* " + "-" * 78]
    OUT.write_text("\n".join(banner + lines()) + "\n")
    print("wrote %s" % OUT)


if __name__ == "__main__":
    main()
