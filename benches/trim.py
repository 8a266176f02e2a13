#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py   trim code search and held reference current error
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

TARGET = 1.0e-6
SEARCH_VDD = 1.2
CODES = range(16)

DECK = """trim search
.include {header}
.include {netlist}

* supply
Vsup vdd 0 {search_vdd}

* reference into the master input, trim pins on Vtrim3 to Vtrim0
.include {fixture}

.control
set num_threads=1
{runs}
.endc
.end
"""

FIXTURE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "ref_bench.spice")

# The fixture refers the source of a high pin to vdd and that of a low pin
# to ground, and a low pin sits at 1 mV.
REFERRED_TO_VDD = {"Vtrim3"}
PINS = ["Vtrim3", "Vtrim2", "Vtrim1", "Vtrim0"]
LOW = 1e-3

RUN = """alter Vsup dc = {vdd}
{pins}
op
let iref = i(Vmeter)
echo "point {code} {vdd} $&iref"
"""


def fail(message):
    print("trim: " + message, file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(name + " is not set")
    return value


def pin_levels(code, vdd):
    text = []
    for k, pin in enumerate(PINS):
        level = vdd if (code >> (3 - k)) & 1 else LOW
        if pin in REFERRED_TO_VDD:
            level -= vdd
        text.append("alter %s dc = %.6g" % (pin, level))
    return "\n".join(text)


def runs_for(vdd):
    return "".join(RUN.format(vdd=vdd, code=code, pins=pin_levels(code, vdd)) for code in CODES)


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    held_vdd = float(environment("SIGNOFF_VDD"))

    with open(netlist) as f:
        cells = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", f.read(), re.I | re.M)}
    for cell in ("sokbias_ref", "sokbias_master"):
        if cell not in cells:
            fail("%s is not in %s; the bench must list it in cell" % (cell, netlist))

    deck = DECK.format(header=header, netlist=netlist, search_vdd=SEARCH_VDD, fixture=FIXTURE,
                       runs=runs_for(SEARCH_VDD) + runs_for(held_vdd))
    path = os.path.join(folder, "trim.sp")
    with open(path, "w") as f:
        f.write(deck)

    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, "trim.log"), "w") as f:
        f.write(result.stdout)
        f.write(result.stderr)
    if result.returncode != 0:
        fail("ngspice exited with %d" % result.returncode)
    if re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M):
        fail("ngspice reported an error, see trim.log")

    # currents by supply, then code
    current = {}
    for match in re.finditer(r"^point (\d+) (\S+) (\S+)\s*$", result.stdout, re.M):
        code, vdd, value = int(match.group(1)), float(match.group(2)), float(match.group(3))
        current.setdefault(vdd, {})[code] = value

    search = current.get(SEARCH_VDD, {})
    held = current.get(held_vdd, {})
    if len(search) != len(CODES) or len(held) != len(CODES):
        fail("missing operating points, see trim.log")

    code = min(CODES, key=lambda k: abs(search[k] - TARGET))
    error = abs(held[code] - TARGET) / TARGET * 100

    print("trim_code = %d" % code)
    print("iref_ua = %.5g" % (held[code] * 1e6))
    print("iref_err_pct = %.5g" % error)


if __name__ == "__main__":
    main()
