#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge.py   parallel fingers of an extracted netlist merged into one instance
# ------------------------------------------------------------------------------
# Magic extracts a drawn block finger by finger, and the row simulates every
# finger as a PSP device of its own. This step writes the same circuit with
# the fingers of each device merged into one instance with m:
#
# - MOS instances (X lines whose model is one of the kit's sg13_*mos) merge
#   when they have the same model, gate, bulk, the same pair of drain and
#   source nets in either order, and the same parameters other than the
#   junction areas and perimeters and m. The merged m is the sum of the
#   fingers' m. Each terminal keeps its total junction area and perimeter,
#   divided by m because the kit's subcircuit multiplies them by m again
#   (mult='m' on the PSP device).
# - A MOS whose four terminals are one net is left out: it carries no
#   current and its junctions are shorted. The block's dummies are such.
# - Every other line (wiring capacitors, resistors, comments) is kept as it
#   stands, so the merged netlist holds all of Magic's capacitance.
#
# The kit's threshold and mobility mismatch scale with 1/sqrt(m w l), so a
# merged instance carries the statistics of its fingers' sum. Only the
# width and length terms are drawn once per instance instead of once per
# finger.

import argparse
import re
import sys

MOS = re.compile(r"^sg13_\w*[np]mos$", re.I)
AREAS = ("ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError("%s: %r is not a number" % (where, text))
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def number(x):
    return "%.6g" % x


def logical_lines(text):
    """Lines with their '+' continuations joined, numbered from 1."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError("line %d: a continuation with nothing to continue" % number_)
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


def parse_mos(number_, line):
    """A MOS instance as (name, d, g, s, b, model, {param: text}, m, {area: value or None}),
    or None for another line."""
    tokens = line.split()
    if not tokens[0][:1].lower() == "x":
        return None
    positional = [t for t in tokens if "=" not in t]
    params = [t for t in tokens if "=" in t]
    if len(positional) < 2 or not MOS.match(positional[-1]):
        return None
    where = "line %d" % number_
    if len(positional) != 6:
        raise NetlistError("%s: a MOS instance needs four terminals, found %d" % (where, len(positional) - 2))
    if tokens[:6] != positional:
        raise NetlistError("%s: a parameter stands among the terminals" % where)
    values = {}
    for param in params:
        key, _, text = param.partition("=")
        if not key or not text:
            raise NetlistError("%s: %r is not key=value" % (where, param))
        values[key.lower()] = text
    for key in ("w", "l"):
        if key not in values:
            raise NetlistError("%s: the instance has no %s" % (where, key))
        value(values[key], where)
    m = value(values.get("m", "1"), where)
    area = {k: value(values[k], where) * m if k in values else None for k in AREAS}
    name, d, g, s, b, model = positional
    return name, d, g, s, b, model, values, m, area


def merge(text):
    """The merged netlist and a count: (text, fingers read, instances written, left out)."""
    lines = logical_lines(text)
    if not any(re.match(r"^\.subckt\s", line, re.I) for _, line in lines):
        raise NetlistError("no .subckt line")
    if not any(re.match(r"^\.ends\b", line, re.I) for _, line in lines):
        raise NetlistError("no .ends line")

    groups = {}
    order = []
    fingers = dropped = 0
    for number_, line in lines:
        if not line or line.startswith("*") or line.startswith("."):
            order.append(line)
            continue
        mos = parse_mos(number_, line)
        if mos is None:
            order.append(line)
            continue
        fingers += 1
        name, d, g, s, b, model, values, m, area = mos
        if d == g == s == b:
            dropped += 1
            continue
        fixed = tuple(sorted((k, v) for k, v in values.items() if k not in AREAS + ("m",)))
        key = (model.lower(), g, b, tuple(sorted((d, s))), fixed)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                           "params": values, "m": 0.0, "area": {k: 0.0 for k in AREAS},
                           "given": {k: k in values for k in AREAS}}
            order.append(key)
        group = groups[key]
        for k in AREAS:
            if (k in values) != group["given"][k]:
                raise NetlistError("line %d: %s is given on some fingers of %s and not on others"
                                   % (number_, k, group["name"]))
        # a finger drawn the other way round gives its drain side to the source
        swapped = d != group["d"]
        side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"} if swapped else {k: k for k in AREAS}
        for k in AREAS:
            if area[k] is not None:
                group["area"][side[k]] += area[k]
        group["m"] += m

    out = []
    for item in order:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        m = group["m"]
        params = dict(group["params"])
        for k in AREAS:
            if group["given"][k]:
                params[k] = number(group["area"][k] / m)
        params["m"] = number(m)
        text_params = " ".join("%s=%s" % (k, v) for k, v in params.items())
        out.append("%s %s %s %s %s %s %s" % (group["name"], group["d"], group["g"], group["s"],
                                             group["b"], group["model"], text_params))
    return "\n".join(out) + "\n", fingers, len(groups), dropped


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("netlist", help="flat netlist extracted by Magic")
    parser.add_argument("--out", required=True, help="merged netlist to write")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as f:
            text = f.read()
        merged, fingers, instances, dropped = merge(text)
    except (OSError, NetlistError) as error:
        sys.exit("merge: %s: %s" % (args.netlist, error))
    header = ("* generated by scripts/merge.py from %s: %d MOS fingers merged into %d instances, "
              "%d with every terminal on one net left out\n" % (args.netlist, fingers, instances, dropped))
    with open(args.out, "w") as f:
        f.write(header + merged)
    print(header.strip("* \n"))


if __name__ == "__main__":
    main()
