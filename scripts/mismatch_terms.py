#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# mismatch_terms.py   fall-delay spread expected from device areas
# ------------------------------------------------------------------------------
# Each term is a device whose mismatch moves the fall delay at F: the spread
# that the kit's coefficients give for its area, times the delay's
# sensitivity. The sensitivities come from one pixel with its pixbias on
# ideal legs and no mismatch: a 1 mV source in series with the device's gate
# for the threshold term, and its width raised by 1 % for the mobility and
# width terms. The master's PS leg enters through the PS leg current, raised
# by 1 %, with gm/Id read on a diode of the leg's size at that current.

import argparse
import math
import os
import re
import subprocess
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                        "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
STEP = 0.01
VDD = 1.2

# group, block, instance, what it sets; the master's leg is the row's own
# sink finger (2u x 40u nMOS), whose drain current is I_ps
TERMS = [
    ("pd_pair", "sokbias_pixel",   "xm1", "photodiode load, input of k_F"),
    ("pd_pair", "sokbias_pixel",   "xm2", "F stage, output of k_F"),
    ("ps_pair", "sokbias_pixel",   "xm5", "F load"),
    ("ps_pair", "sokbias_pixbias", "xm1", "PS diode in pixbias"),
    ("ps_leg",  "sokbias_master",  "leg", "PS leg sink of the master"),
    ("f_cap",   "sokbias_pixel",   "xc1", "F node capacitor"),
]
LEG = ("sg13_lv_nmos", 2e-6, 40e-6, 1.0)

DELAY_DECK = """* one pixel on ideal legs, fall delay
.lib {kit}/models/cornerMOSlv.lib mos_tt
.lib {kit}/models/cornerCAP.lib cap_typ
.include {stdcells}
.include sokbias_pixel.spice
.include sokbias_pixbias.spice
Vdd    vdd  0  {vdd}
Xbias  vdd 0 ps pl nl sokbias_pixbias
Ips    ps   0  {i_ps}
Ipl    pl   0  {i_leg}
In     vdd  nl {i_n}
Cps    ps   0  100f
Cpl    pl   0  100f
Cnl    nl   0  100f
Xpix   vdd 0 pd ps pl nl vdd fp dir sokbias_pixel
Cpd    pd   0  50f
Idark  vdd  pd 0.5n
Gph    vdd  pd light 0 100n
Vlight light 0 pwl(0 0 10u 0 10.01u 1 20u 1 20.01u 0)
.option method=gear reltol=1e-4
.control
pre_osdi {kit}/osdi/psp103.osdi
tran 5n {stop} 0 5n
meas tran rise_at when v(xpix.f)={half} rise=1 from=20u
echo "fall $&rise_at"
.endc
.end
"""

GM_DECK = """* gm/Id of a diode at the PS leg current
.lib {kit}/models/cornerMOSlv.lib mos_tt
Vdd    vdd  0  {vdd}
I1     {top}  {bottom}  {i_ps}
X1     d d {rail} {rail} {model} w={w} l={l} ng=1 m={m}
.control
pre_osdi {kit}/osdi/psp103.osdi
op
echo "gm_id $&@n.x1.n{model}[gm] $&@n.x1.n{model}[ids]"
.endc
.end
"""


class TermError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit and netlists
# ------------------------------------------------------------------------------

def kit_coefficients():
    """Vt, mobility and width mismatch of the kit's lv MOS, and the cmim's area term."""
    values = {}
    with open(os.path.join(KIT, "models", "sg13g2_moslv_mismatch.lib")) as handle:
        for name, number in re.findall(r"\.param\s+sg13g2_lv_(\w+)\s*=\s*([0-9.eE+-]+)", handle.read()):
            values[name] = float(number)
    with open(os.path.join(KIT, "models", "capacitors_mod_mismatch.lib")) as handle:
        match = re.search(r"cap_carea_mm='agauss\(1,\s*([0-9.eE+-]+)", handle.read())
    if not match:
        raise TermError("no cmim area term in the kit's capacitor models")
    values["cmim_area_mm"] = float(match.group(1))
    for key in ("nmos_delvto_mm", "nmos_factuo_mm", "nmos_dw_mm", "pmos_delvto_mm",
                "pmos_factuo_mm", "pmos_dw_mm"):
        if key not in values:
            raise TermError("the kit's mismatch library has no sg13g2_lv_%s" % key)
    return values


def length(text):
    match = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)(u?)", text.lower())
    if not match:
        raise TermError("%r is not a length" % text)
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def instance(netlist, name):
    """(model, w, l, m) of an instance of a block netlist."""
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == name:
                params = dict(word.lower().split("=", 1) for word in words if "=" in word)
                model = [word for word in words if "=" not in word][-1]
                return model, length(params["w"]), length(params["l"]), float(params.get("m", "1"))
    raise TermError("%s has no instance %s" % (netlist, name))


def changed(netlist, name, how):
    """The netlist text with the instance's width raised by STEP (how = "width"),
    or with 1 mV in series with its gate (how = "gate")."""
    out = []
    found = False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == name:
                found = True
                if how == "width":
                    w = re.search(r"\bw=(\S+)", line).group(1)
                    line = line.replace("w=" + w, "w=%.6gu" % (length(w) * (1 + STEP) * 1e6), 1)
                else:
                    gate = words[2]
                    words[2] = "offset_gate"
                    line = " ".join(words) + "\nVoffset offset_gate %s 1m\n" % gate
            out.append(line)
    if not found:
        raise TermError("%s has no instance %s" % (netlist, name))
    return "".join(out)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def ngspice(folder, deck, key):
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == key:
            return [float(word) for word in words[1:]]
    raise TermError("%s: no %s line, see run.log" % (folder, key))


def fall_us(folder, netlists, dset, ps_scale=1.0):
    os.makedirs(folder, exist_ok=True)
    for name, text in netlists.items():
        with open(os.path.join(folder, name + ".spice"), "w") as handle:
            handle.write(text)
    i_leg = 1e-6 / (30 + dset * 100 / 3)
    deck = DELAY_DECK.format(kit=KIT, stdcells=STDCELLS, vdd=VDD, i_ps=i_leg * ps_scale, i_leg=i_leg,
                             i_n=0.6 * i_leg, half=VDD / 2, stop="%gu" % (30 + 5 * dset))
    (rise_at,) = ngspice(folder, deck, "fall")
    return (rise_at - 20.005e-6) * 1e6


def gm_over_id(folder, model, w, l, m, i_ps):
    os.makedirs(folder, exist_ok=True)
    pmos = "pmos" in model
    deck = GM_DECK.format(kit=KIT, vdd=VDD, i_ps=i_ps, model=model, w=w, l=l, m=m,
                          top="d" if pmos else "vdd", bottom="0" if pmos else "d",
                          rail="vdd" if pmos else "0")
    gm, ids = ngspice(folder, deck, "gm_id")
    return abs(gm / ids)


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def terms(netlist_dir, out, dset, kit):
    blocks = {}
    for block in ("sokbias_pixel", "sokbias_pixbias"):
        with open(os.path.join(netlist_dir, block + ".spice")) as handle:
            blocks[block] = handle.read()
    base = fall_us(os.path.join(out, "dset%d_nominal" % dset), blocks, dset)
    i_ps = 1e-6 / (30 + dset * 100 / 3)
    rows = []
    for group, block, name, what in TERMS:
        folder = os.path.join(out, "dset%d_%s_%s" % (dset, block, name))
        if block == "sokbias_master":
            model, w, l, m = LEG
            per_step = fall_us(folder, blocks, dset, ps_scale=1 + STEP) / base - 1
            per_mv = per_step / STEP * gm_over_id(folder + "_gm", model, w, l, m, i_ps) * 1e-3
        else:
            netlist = os.path.join(netlist_dir, block + ".spice")
            model, w, l, m = instance(netlist, name)
            per_step = fall_us(folder, dict(blocks, **{block: changed(netlist, name, "width")}), dset) / base - 1
            per_mv = 0.0
            if model != "cap_cmim":
                moved = fall_us(folder + "_gate", dict(blocks, **{block: changed(netlist, name, "gate")}), dset)
                per_mv = moved / base - 1
        area = m * w * l * 1e12
        if model == "cap_cmim":
            threshold = 0.0
            factor = 100 * kit["cmim_area_mm"] / math.sqrt(area)
        else:
            kind = "pmos" if "pmos" in model else "nmos"
            threshold = 1e3 * kit[kind + "_delvto_mm"] / math.sqrt(area)
            factor = 100 * math.hypot(kit[kind + "_factuo_mm"] / math.sqrt(area), kit[kind + "_dw_mm"] / w)
        delay = math.hypot(100 * per_mv * threshold, per_step / STEP * factor)
        rows.append((group, block, name, what, area, threshold, 100 * per_mv, factor,
                     per_step / STEP, delay))
    return base, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fall-delay spread expected from device areas.")
    parser.add_argument("--netlist", default="build/netlist", help="folder of the block netlists")
    parser.add_argument("--out", default="build/budget/terms", help="folder for the runs")
    args = parser.parse_args(argv)
    try:
        kit = kit_coefficients()
        for dset in (0, 3):
            base, rows = terms(args.netlist, args.out, dset, kit)
            print("DSET %d, fall delay %.4f us, PS leg %.2f nA" % (dset, base, 1e3 / (30 + dset * 100 / 3)))
            print("%-8s %-16s %-4s %-30s %7s %8s %8s %8s %8s %8s"
                  % ("group", "block", "dev", "sets", "um2", "Vt mV", "%/mV", "beta %", "%/%", "delay %"))
            groups = {}
            for group, block, name, what, area, threshold, per_mv, factor, per_pct, delay in rows:
                print("%-8s %-16s %-4s %-30s %7.2f %8.3f %8.3f %8.3f %8.3f %7.3f%%"
                      % (group, block, name, what, area, threshold, per_mv, factor, per_pct, delay))
                groups[group] = groups.get(group, 0.0) + delay ** 2
            total = sum(groups.values())
            for group, variance in groups.items():
                print("%-8s expected sigma %.2f%%, %.0f%% of the expected variance"
                      % (group, math.sqrt(variance), 100 * variance / total))
            print("all      expected sigma %.2f%%" % math.sqrt(total))
            print()
    except (TermError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
