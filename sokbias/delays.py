# ------------------------------------------------------------------------------
# delays.py   rise and fall delay of every pixel
# ------------------------------------------------------------------------------
"""Rise and fall delays of the pixel row from an ngspice raw file.

The rise delay runs from a light rising edge to R falling through VDD/2,
and the fall delay from a light falling edge to F rising through VDD/2.
The restored fall delay runs from the same light falling edge to FBR, the
restored edge of F, falling through VDD/2. The pulses of a direction output
are its excursions above VDD/2.
"""

import argparse
import glob
import math
import os
import re
import struct
import sys

import numpy
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException


class DelayError(Exception):
    pass


# ------------------------------------------------------------------------------
# Raw file
# ------------------------------------------------------------------------------

def _plain(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.*)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    """Scale name and every vector of an ngspice raw file, checked against the header."""
    if not os.path.isfile(path):
        raise DelayError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        header = raw.get_raw_property()
        names = raw.get_trace_names()
        points = int(header["No. Points"])
        waves = {_plain(name): numpy.asarray(raw.get_trace(name).get_wave(), dtype=float)
                 for name in names}
    except (SpiceReadException, KeyError, ValueError, IndexError, TypeError,
            AttributeError, EOFError, UnicodeDecodeError, struct.error) as error:
        raise DelayError(f"{path}: unreadable raw file ({error})") from error
    if points < 2 or any(len(wave) != points for wave in waves.values()):
        raise DelayError(f"{path}: truncated raw file ({points} points in the header)")
    return _plain(names[0]), waves


def load(path):
    """Time axis and node voltages, checked against the header."""
    scale, waves = read_raw(path)
    if scale != "time" or "time" not in waves:
        raise DelayError(f"{path}: not a transient record (no time axis)")
    time = numpy.abs(waves.pop("time"))
    if not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) < 0):
        raise DelayError(f"{path}: time axis is not monotonic")
    return time, waves


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, wave, level, rising):
    """Times where wave passes level in one direction, linearly interpolated."""
    above = wave > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, wave, when):
    return float(numpy.interp(when, time, wave))


def light_edges(time, light):
    """Rising and falling edges of a light record at half its swing."""
    low, high = float(numpy.min(light)), float(numpy.max(light))
    if high - low <= 0:
        return [], []
    level = 0.5 * (low + high)
    return list(crossings(time, light, level, True)), list(crossings(time, light, level, False))


# ------------------------------------------------------------------------------
# Pixel delays
# ------------------------------------------------------------------------------

def _trace(waves, name, what):
    if name not in waves:
        raise DelayError(f"{what}: node {name} is not in the record")
    return waves[name]


def _first_after(times, start, stop):
    for when in times:
        if start < when < stop:
            return float(when)
    return None


def _light_window(time, waves, pixel):
    """Light-on, light-off and next light-on of the first light pulse."""
    light = waves.get(f"light{pixel}", waves.get("light"))
    if light is None:
        raise DelayError(f"pixel {pixel}: neither light{pixel} nor light is in the record")

    rises, falls = light_edges(time, light)
    if not rises:
        raise DelayError(f"pixel {pixel}: the light never rises")
    light_on = rises[0]
    light_off = _first_after(falls, light_on, math.inf)
    if light_off is None:
        raise DelayError(f"pixel {pixel}: the light never falls after {light_on * 1e6:.3f} us")
    next_on = _first_after(rises, light_off, math.inf) or time[-1]
    return light_on, light_off, next_on


def pixel_delays(time, waves, pixel, threshold, prefix="xrow.xpix"):
    """(rise, fall) delay of one pixel in seconds, for its first light pulse."""
    node = f"{prefix}{pixel}"
    light_on, light_off, next_on = _light_window(time, waves, pixel)
    f_node = _trace(waves, f"{node}.f", f"pixel {pixel}")
    r_node = _trace(waves, f"{node}.r", f"pixel {pixel}")

    # R must stand high at light-on and F low at light-off, so a swapped edge
    # is refused rather than timed
    if value_at(time, r_node, light_on) <= threshold:
        raise DelayError(f"pixel {pixel}: R is not high when the light rises")
    r_fall = _first_after(crossings(time, r_node, threshold, False), light_on, light_off)
    if r_fall is None:
        raise DelayError(f"pixel {pixel}: R never falls through {threshold:.3g} V while lit")

    if value_at(time, f_node, light_off) >= threshold:
        raise DelayError(f"pixel {pixel}: F is not low when the light falls")
    f_rise = _first_after(crossings(time, f_node, threshold, True), light_off, next_on + 1e-15)
    if f_rise is None:
        raise DelayError(f"pixel {pixel}: F never rises through {threshold:.3g} V after the light falls")

    return r_fall - light_on, f_rise - light_off


def restored_fall(time, waves, pixel, threshold, prefix="xrow.xpix"):
    """Fall delay of one pixel in seconds at FBR, the restored edge of F."""
    light_on, light_off, next_on = _light_window(time, waves, pixel)
    fbr_node = _trace(waves, f"{prefix}{pixel}.fbr", f"pixel {pixel}")

    # FBR has the polarity of FB, so it must stand high at light-off
    if value_at(time, fbr_node, light_off) <= threshold:
        raise DelayError(f"pixel {pixel}: FBR is not high when the light falls")
    fbr_fall = _first_after(crossings(time, fbr_node, threshold, False), light_off, next_on + 1e-15)
    if fbr_fall is None:
        raise DelayError(f"pixel {pixel}: FBR never falls through {threshold:.3g} V after the light falls")

    return fbr_fall - light_off


# ------------------------------------------------------------------------------
# Direction pulses
# ------------------------------------------------------------------------------

def pulses(time, wave, level):
    """(count, widest) of the excursions of wave above level, widest in seconds.

    An excursion that is still above level at either end of the record is
    counted and timed up to that end.
    """
    starts = list(crossings(time, wave, level, True))
    ends = list(crossings(time, wave, level, False))
    if wave[0] > level:
        starts.insert(0, float(time[0]))
    if wave[-1] > level:
        ends.append(float(time[-1]))
    widths = [end - start for start, end in zip(starts, ends)]
    return len(starts), max(widths, default=0.0)


def direction_pulses(time, waves, outputs, threshold):
    """(count, widest) of the pulses of dir0 to dir{outputs-1}."""
    found = []
    for output in range(outputs):
        wave = _trace(waves, f"dir{output}", f"direction output {output}")
        found.append(pulses(time, wave, threshold))
    return found


def supply_threshold(waves, vdd):
    if vdd is not None:
        return 0.5 * vdd
    if "vdd" not in waves:
        raise DelayError("no vdd node in the record and no --vdd given")
    return 0.5 * float(waves["vdd"][-1])


def row_delays(path, pixels, prefix="xrow.xpix", vdd=None):
    time, waves = load(path)
    threshold = supply_threshold(waves, vdd)
    return [pixel_delays(time, waves, pixel, threshold, prefix) for pixel in range(pixels)]


def spread_pct(values):
    values = numpy.asarray(values, dtype=float)
    return 100.0 * float(numpy.std(values, ddof=1) / numpy.mean(values))


# ------------------------------------------------------------------------------
# Records of mismatch runs
# ------------------------------------------------------------------------------

def sample_runs(folder, dset):
    """Run folders of the mismatch samples at one DSET under a signoff folder,
    in sample order. signoff names a run by its parameters as given, so a
    sample at DSET 3 is tt_dset_3_sample_N or tt_dset_3.0_sample_N."""
    pattern = re.compile(r"^tt_dset_%d(\.0)?_sample_(\d+)$" % dset)
    runs = []
    for path in glob.glob(os.path.join(folder, "spec", "mismatch", "tt_dset_*")):
        match = pattern.match(os.path.basename(path))
        if match:
            runs.append((int(match.group(2)), path))
    return [path for _, path in sorted(runs)]


def table_falls(path, matched=16):
    """Fall delays in us at F of pixels 0 to matched-1, from the table that
    main prints: pixel, rise_us, fall_us, and fall_logic_us with --restored."""
    if not os.path.isfile(path):
        raise DelayError(f"{path}: no such file")
    falls = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) in (3, 4) and fields[0].isdigit():
                falls[int(fields[0])] = float(fields[2])
    missing = [pixel for pixel in range(matched)
               if pixel not in falls or not math.isfinite(falls[pixel])]
    if missing:
        raise DelayError(f"{path}: no fall delay for pixels {missing}")
    return [falls[pixel] for pixel in range(matched)]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sokbias.delays",
                                     description="Rise and fall delay of every pixel.")
    parser.add_argument("raw", nargs="?", help="ngspice raw file (default: $SIGNOFF_DIR/run.raw)")
    parser.add_argument("--pixels", type=int, default=17, help="pixels in the record")
    parser.add_argument("--matched", type=int, default=16, help="pixels that enter the spread")
    parser.add_argument("--prefix", default="xrow.xpix", help="instance path of pixel N without N")
    parser.add_argument("--vdd", type=float, help="supply, when the record has no vdd node")
    parser.add_argument("--figures", action="store_true", help="print the figures of the mismatch bench")
    parser.add_argument("--restored", action="store_true",
                        help="also time the fall delay at the restored edge FBR")
    parser.add_argument("--pulses", action="store_true",
                        help="count the pulses of dir0 to dir{matched-1} above VDD/2")
    args = parser.parse_args(argv)

    path = args.raw
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no raw file given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.raw")

    try:
        time, waves = load(path)
        threshold = supply_threshold(waves, args.vdd)
        delays = [pixel_delays(time, waves, pixel, threshold, args.prefix)
                  for pixel in range(args.pixels)]
        matched = min(args.matched, len(delays))
        if args.restored:
            logic = [restored_fall(time, waves, pixel, threshold, args.prefix)
                     for pixel in range(args.pixels)]
        if args.pulses:
            found = direction_pulses(time, waves, matched, threshold)
    except DelayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # table
    if args.restored:
        print(f"{'pixel':>5}  {'rise_us':>9}  {'fall_us':>9}  {'fall_logic_us':>13}")
        for pixel, ((rise, fall), restored) in enumerate(zip(delays, logic)):
            print(f"{pixel:>5}  {rise * 1e6:9.4f}  {fall * 1e6:9.4f}  {restored * 1e6:13.4f}")
    else:
        print(f"{'pixel':>5}  {'rise_us':>9}  {'fall_us':>9}")
        for pixel, (rise, fall) in enumerate(delays):
            print(f"{pixel:>5}  {rise * 1e6:9.4f}  {fall * 1e6:9.4f}")

    if not args.figures:
        return 0

    # figures
    falls = [fall for _, fall in delays[:matched]]
    rises = [rise for rise, _ in delays[:matched]]
    print(f"fall_mean_us = {numpy.mean(falls) * 1e6:.6g}")
    print(f"rise_mean_us = {numpy.mean(rises) * 1e6:.6g}")
    if matched >= 2:
        print(f"fall_sigma_pct = {spread_pct(falls):.6g}")
        print(f"rise_sigma_pct = {spread_pct(rises):.6g}")

    if args.restored:
        print(f"fall_logic_mean_us = {numpy.mean(logic[:matched]) * 1e6:.6g}")
        if matched >= 2:
            print(f"fall_logic_sigma_pct = {spread_pct(logic[:matched]):.6g}")

    if args.pulses:
        counts = [count for count, _ in found]
        widest = max((width for _, width in found), default=0.0)
        print(f"dir_pulses = {sum(counts):.6g}")
        print(f"dir_pulse_pixels = {sum(1 for count in counts if count > 0):.6g}")
        print(f"dir_width_max_ns = {widest * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
