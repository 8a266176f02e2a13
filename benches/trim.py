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

* supply and trim pins
Vsup vdd 0 {search_vdd}
Vtrim3 tsrc3 0 0
Vtrim2 tsrc2 0 0
Vtrim1 tsrc1 0 0
Vtrim0 tsrc0 0 0
Rtrim3 trim3 tsrc3 1k
Rtrim2 trim2 tsrc2 1k
Rtrim1 trim1 tsrc1 1k
Rtrim0 trim0 tsrc0 1k

* reference into the master input
Xref vdd 0 trim3 trim2 trim1 trim0 iout vbp vbpc sokbias_ref
Vmeter iout iin 0
{load}

.temp {temp}

.control
set num_threads=1
{runs}
.endc
.end
"""

# One operating point per code and supply. The trim sources follow the
# supply because a high trim level is VDD.
MASTER = """Xmaster vdd 0 iin dset1 dset0 inj_en
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vbpi sokbias_master
Rdset1 dset1 0 1k
Rdset0 dset0 0 1k
Rinj inj_en 0 1k"""

# Input diode of the master at DSET 0, for netlists that carry the reference
# alone.
STAND_IN = "Xload iin iin 0 0 sg13_lv_nmos w=20u l=4u ng=1 m=1"

RUN = """alter Vsup dc = {vdd}
alter Vtrim3 dc = {b3}
alter Vtrim2 dc = {b2}
alter Vtrim1 dc = {b1}
alter Vtrim0 dc = {b0}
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


def runs_for(vdd):
    text = []
    for code in CODES:
        bits = [(code >> k) & 1 for k in (3, 2, 1, 0)]
        text.append(RUN.format(vdd=vdd, code=code,
                               b3=bits[0] * vdd, b2=bits[1] * vdd,
                               b1=bits[2] * vdd, b0=bits[3] * vdd))
    return "".join(text)


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    held_vdd = float(environment("SIGNOFF_VDD"))
    temp = float(environment("SIGNOFF_TEMP"))

    with open(netlist) as f:
        has_master = re.search(r"^\.subckt\s+sokbias_master\s", f.read(), re.I | re.M)
    load = MASTER if has_master else STAND_IN

    deck = DECK.format(header=header, netlist=netlist, search_vdd=SEARCH_VDD, load=load,
                       temp=temp, runs=runs_for(SEARCH_VDD) + runs_for(held_vdd))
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
