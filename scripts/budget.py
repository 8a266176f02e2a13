#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# budget.py   mismatch of one device group alone, and its share
# ------------------------------------------------------------------------------
# The kit draws a device's mismatch only where its instance parameter mm_ok
# is 1 (the default), so a group is simulated alone by writing every other
# device of the block netlists with mm_ok=0. The kit's standard cells and
# the few devices written in the row netlist itself keep their mismatch in
# every run, because their netlists are not the blocks'.
#
# A device with mm_ok=0 draws no random number, so the group's devices take
# other draws from the same seed than in the run with every device drawing.
# The shares are therefore compared as variances over the samples, never
# sample by sample.

import argparse
import glob
import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sokbias.delays import DelayError, sample_runs, table_falls  # noqa: E402

DEVICE = re.compile(r"^(sg13_\w*[np]mos|cap_cmim|rppd|rhigh|rsil)$", re.I)

# terminals of a device by its model: MOS d g s b, the rest two or three
TERMINALS = {"cap_cmim": 2, "rppd": 3, "rhigh": 3, "rsil": 3}

PIXEL_INVERTER_F = {"xmi1p", "xmi1n", "xmi1s", "xma1p", "xma1n", "xmb1p", "xmb1n"}
LEG_NET = re.compile(r"^(ps|sm)\[\d+\]$", re.I)


def _pd_pair(cell, name, nets):
    return cell == "sokbias_pixel" and name in {"xm1", "xm2"}


def _ps_pair(cell, name, nets):
    if cell == "sokbias_pixel":
        return name == "xm5"
    # the PS diode: drain and gate on PS, whatever the extraction names it
    return cell == "sokbias_pixbias" and nets[0].lower() == nets[1].lower() == "ps"


def _ps_leg(cell, name, nets):
    return cell == "sokbias_master" and any(LEG_NET.match(net) for net in nets[:3])


def _f_cap(cell, name, nets):
    return cell == "sokbias_pixel" and name == "xc1"


def _f_inverter(cell, name, nets):
    return cell == "sokbias_pixel" and name in PIXEL_INVERTER_F


GROUPS = {
    "pd_pair":    ("photodiode load and F stage", _pd_pair),
    "ps_pair":    ("F load and its PS diode in pixbias", _ps_pair),
    "ps_leg":     ("PS leg of the master, sink and cascode", _ps_leg),
    "f_cap":      ("F node capacitor", _f_cap),
    "f_inverter": ("starved inverter and restoring stage on F", _f_inverter),
}
NAMED = list(GROUPS)
GROUPS["rest"] = ("every other device of the blocks",
                  lambda cell, name, nets: not any(GROUPS[g][1](cell, name, nets) for g in NAMED))
GROUPS["all"] = ("every device", lambda cell, name, nets: True)


class BudgetError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def device(line):
    """(name, nets) of a device instance line of the kit, or None."""
    tokens = line.split()
    if not tokens or tokens[0][:1].lower() != "x":
        return None
    positional = [t for t in tokens if "=" not in t]
    if len(positional) < 3 or not DEVICE.match(positional[-1]):
        return None
    model = positional[-1].lower()
    count = TERMINALS.get(model, 4)
    if len(positional) != count + 2:
        raise BudgetError("%s: %s needs %d terminals" % (tokens[0], model, count))
    return tokens[0].lower(), positional[1:-1]


def switch(text, group):
    """The netlist with mm_ok=0 on every device outside the group: (text, kept, off)."""
    select = GROUPS[group][1]
    out = []
    cell = None
    kept = off = 0
    last = None
    for line in text.splitlines():
        if line.startswith("+"):
            if last:
                raise BudgetError("%s: a device on more than one line" % last[0])
            out.append(line)
            continue
        head = line.split()[:2]
        if head and head[0].lower() == ".subckt":
            cell = head[1].lower() if len(head) > 1 else None
        found = last = device(line)
        if found and cell is None:
            raise BudgetError("%s stands outside a .subckt" % found[0])
        if found:
            if "mm_ok=" in line.lower():
                raise BudgetError("%s already sets mm_ok" % found[0])
            if select(cell, *found):
                kept += 1
            else:
                line += " mm_ok=0"
                off += 1
        out.append(line)
    return "\n".join(out) + "\n", kept, off


def write_group(group, sources, out):
    """Copies of the block netlists with the group alone drawing mismatch."""
    kept = 0
    for source in sources:
        files = sorted(glob.glob(os.path.join(source, "*.spice")))
        if not files:
            raise BudgetError("%s: no netlists" % source)
        target = os.path.join(out, os.path.basename(os.path.normpath(source)))
        os.makedirs(target, exist_ok=True)
        for path in files:
            with open(path) as handle:
                text, count, off = switch(handle.read(), group)
            with open(os.path.join(target, os.path.basename(path)), "w") as handle:
                handle.write(text)
            kept += count
            print("%-30s %4d drawing  %4d off" % (os.path.relpath(path), count, off))
    if kept == 0:
        raise BudgetError("group %s selects no device" % group)


# ------------------------------------------------------------------------------
# Shares
# ------------------------------------------------------------------------------

def pooled(folder, dset):
    """Pooled variance (%^2) of the fall delays about their row means, samples used, stopped."""
    runs = sample_runs(folder, dset)
    if not runs:
        raise BudgetError("%s: no sample runs at DSET %d" % (folder, dset))
    squares = 0.0
    freedom = 0
    used = []
    stopped = []
    for run in runs:
        post = os.path.join(run, "post.log")
        if not os.path.isfile(post):
            stopped.append(os.path.basename(run))
            continue
        falls = table_falls(post)
        mean = sum(falls) / len(falls)
        squares += sum((100.0 * (fall / mean - 1.0)) ** 2 for fall in falls)
        freedom += len(falls) - 1
        used.append(os.path.basename(run))
    if freedom == 0:
        raise BudgetError("%s: every sample at DSET %d stopped" % (folder, dset))
    return squares / freedom, used, stopped


def table(root, groups):
    print("%-11s %-44s %5s %8s %8s %7s" % ("group", "devices", "DSET", "samples", "sigma %", "share"))
    for dset in (0, 3):
        whole, used, stopped = pooled(os.path.join(root, "all"), dset)
        rows = [("all", whole, used, stopped)]
        rows += [(group,) + pooled(os.path.join(root, group), dset) for group in groups]
        for group, variance, used, stopped in rows:
            note = "  stopped: " + " ".join(stopped) if stopped else ""
            print("%-11s %-44s %5d %8d %8.3f %6.1f%%%s"
                  % (group, GROUPS[group][0], dset, len(used), math.sqrt(variance),
                     100 * variance / whole, note))
        total = sum(variance for _, variance, _, _ in rows[1:])
        print("%-11s %-44s %5d %8s %8.3f %6.1f%%" % ("sum", "the groups alone", dset, "",
                                                 math.sqrt(total), 100 * total / whole))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch of one device group alone.")
    parser.add_argument("group", nargs="?", choices=list(GROUPS))
    parser.add_argument("--out", help="folder for the group's netlists")
    parser.add_argument("--source", action="append",
                        help="folder of block netlists (default build/netlist and build/merged)")
    parser.add_argument("--table", metavar="ROOT",
                        help="print the shares of the group runs under ROOT/GROUP")
    args = parser.parse_args(argv)
    try:
        if args.table:
            table(args.table, [g for g in GROUPS if g != "all"])
            return 0
        if not args.group or not args.out:
            parser.error("give a group and --out, or --table")
        write_group(args.group, args.source or ["build/netlist", "build/merged"], args.out)
    except (BudgetError, DelayError, OSError) as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
