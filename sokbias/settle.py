# ------------------------------------------------------------------------------
# settle.py   start-up settling time of the reference
# ------------------------------------------------------------------------------
"""Settling time of the reference current after a supply ramp.

Settled means inside a band of 1% around the operating point at the held
supply. The figure is the last entry into the band after which the current
stays inside it until the run ends, minus t0, floored at 0. A run that ends
outside the band reports its length after t0.
"""

import argparse
import os
import re
import sys

import numpy

from sokbias.delays import DelayError, load

RAMPS = ("ramp_1us", "ramp_10ms")


def settle_time(time, current, operating, t0, band=0.01):
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if operating == 0 or not numpy.isfinite(operating):
        raise DelayError("the operating point current is zero or not a number")
    excess = numpy.abs(current - operating) - band * abs(operating)
    if excess[-1] > 0:
        return float(time[-1] - t0)

    outside = numpy.nonzero(excess > 0)[0]
    if len(outside) == 0:
        entry = time[0]
    else:
        k = outside[-1]
        entry = time[k] + excess[k] * (time[k + 1] - time[k]) / (excess[k] - excess[k + 1])
    return max(0.0, float(entry - t0))


def logged(log, name):
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.M)
    if not match:
        raise DelayError(f"{name} is not in run.log")
    return float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sokbias.settle",
                                     description="Settling time of the start-up bench.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder of the start-up bench (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")

    try:
        with open(os.path.join(args.folder, "run.log")) as text:
            log = text.read()
        figures = {}
        for ramp in RAMPS:
            time, waves = load(os.path.join(args.folder, f"{ramp}.raw"))
            if "i(vmeter)" not in waves:
                raise DelayError(f"{ramp}.raw holds no i(vmeter)")
            operating = logged(log, f"iop_ua_{ramp}") * 1e-6
            t0 = logged(log, f"t0_us_{ramp}") * 1e-6
            figures[ramp] = settle_time(time, waves["i(vmeter)"], operating, t0) * 1e6
    except (OSError, DelayError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for ramp in RAMPS:
        print(f"settle_us_{ramp} = {figures[ramp]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
