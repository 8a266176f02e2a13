#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# falsedir.py   false-direction rate of mismatched model rows
# ------------------------------------------------------------------------------

import argparse
import importlib.util
import multiprocessing
import os
import subprocess
import sys
import time

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from sokbias import delays  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
STDCELLS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice",
                        "sg13g2_stdcell.spice")
MODEL_OSDI = os.path.join(ROOT, "build", "model", "sokbias_pixel.osdi")
CELLS = ("sokbias_ref", "sokbias_master", "sokbias_pixbias", "sokbias_pixel")

VDD = 1.2
TEMP = 27
DSETS = (0, 3)
PIXELS = 17
MATCHED = 16
SPREAD_KEYS = ("i_ps", "i_pl", "i_n", "k_f", "k_fp")

# direction bench timing
STEP = 1e-6
EDGE = 10e-9
T_NULL = 5e-6


# The model bench is a command script, not a module of the package, so its
# block runs are loaded from its path.
def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def fail(message):
    print("falsedir: " + message, file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Simulation setup
# ------------------------------------------------------------------------------

def write_setup(folder):
    """Kit OSDI and the model for every ngspice started here, and the tt header."""
    for path in [MODEL_OSDI, STDCELLS] + [os.path.join(ROOT, "build", "netlist", cell + ".spice")
                                          for cell in CELLS]:
        if not os.path.isfile(path):
            fail("%s is missing (make netlist and the model rule build it)" % path)
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
            f.write("osdi %s\n" % os.path.join(OSDI, name))
        f.write("osdi %s\n" % MODEL_OSDI)
    os.environ["SPICE_USERINIT_DIR"] = folder

    cells = os.path.join(folder, "cells.spice")
    with open(cells, "w") as f:
        f.write(".include %s\n" % STDCELLS)
        for cell in CELLS:
            f.write(".include %s\n" % os.path.join(ROOT, "build", "netlist", cell + ".spice"))
    return cells


def header(folder, name, seed=None):
    """tt header, with the kit's mismatch models when a seed is given."""
    tail = "_mismatch" if seed is not None else ""
    lines = ["* tt%s" % (" mismatch seed %d" % seed if seed is not None else ""),
             ".lib %s/cornerMOSlv.lib mos_tt%s" % (MODELS, tail),
             ".lib %s/cornerMOShv.lib mos_tt%s" % (MODELS, tail),
             ".lib %s/cornerRES.lib res_typ%s" % (MODELS, tail),
             ".lib %s/cornerCAP.lib cap_typ%s" % (MODELS, tail),
             ".lib %s/cornerHBT.lib hbt_typ%s" % (MODELS, tail),
             ".lib %s/cornerDIO.lib dio_tt" % MODELS,
             ".option %smethod=gear reltol=1e-4 rshunt=1e12 gmin=1e-10"
             % ("seed=%d " % seed if seed is not None else ""),
             ".temp %g" % TEMP,
             ".param vdd=%g" % VDD]
    path = os.path.join(folder, name)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Nominal parameters
# ------------------------------------------------------------------------------

def nominal(folder, cells):
    spice = bench.Spice(folder, header(folder, "header_tt.spice"), cells)
    legs = bench.bias(spice, VDD)
    law = bench.law_parameters(spice, legs, VDD, TEMP)
    result = {}
    for dset in DSETS:
        parameters = dict(law, vdd=VDD, c_pd=bench.C_PD, i_dark=bench.DARK)
        for key in ("i_ps", "i_pl", "i_n", "v_sg_ps", "v_sg_pl", "v_gs_n"):
            parameters[key] = legs[dset][key]
        parameters.update(bench.setting_parameters(spice, legs[dset], VDD, dset))
        result[dset] = parameters
    return result


# ------------------------------------------------------------------------------
# Spreads from the kit's mismatch
# ------------------------------------------------------------------------------
# Master legs from a 1 uA bench source into 17 pixbias loads and 17 pixels.
# F, F' and R are held at VDD/2, so each held source reads the pixel's own
# load current. A test current into PD then turns the stages on, and the
# change of the held currents over the test current is each stage's ratio.

def spread_deck(dset, test_current):
    legs = range(PIXELS)
    ps = " ".join("ps%d" % k for k in legs)
    pl = " ".join("pl%d" % k for k in legs)
    nl = " ".join("nl%d" % k for k in legs)
    lines = [
        ".param itest=0",
        "Vdd      vdd      0        {vdd}",
        "Iin      vdd      iin      1u",
        "Vdset1   dset1    0        %s" % ("{vdd}" if dset & 2 else "1m"),
        "Vdset0   dset0    0        %s" % ("{vdd}" if dset & 1 else "1m"),
        "Vinj_en  inj_en   0        1m",
        "Xmaster  vdd 0 iin dset1 dset0 inj_en %s %s %s vbpi sokbias_master" % (ps, pl, nl),
    ]
    for k in legs:
        lines += [
            "Xpb%d vdd 0 ps%d pl%d nl%d sokbias_pixbias" % (k, k, k, k),
            "Xpix%d vdd 0 pd%d ps%d pl%d nl%d fp%d fp%d dir%d sokbias_pixel" % ((k,) * 8),
            "Vf%d xpix%d.f 0 %g" % (k, k, VDD / 2),
            "Vfp%d fp%d 0 %g" % (k, k, VDD / 2),
            "Vr%d xpix%d.r 0 %g" % (k, k, VDD / 2),
            "Ipd%d 0 pd%d {itest}" % (k, k),
        ]
    held = " ".join("i(vf%d) i(vfp%d) i(vr%d)" % (k, k, k) for k in legs)
    control = "\n".join([
        "op",
        "print %s > dark.txt" % held,
        "alterparam itest=%.6g" % test_current,
        "reset",
        "op",
        "print %s > lit.txt" % held,
    ])
    return "\n".join(lines), control


def read_print(path):
    found = {}
    with open(path) as f:
        for line in f:
            words = line.replace("=", " ").split()
            if len(words) == 2 and words[0].startswith("i("):
                found[words[0].lower()] = float(words[1])
    return found


def spreads(folder, cells, seeds, nominal_parameters):
    """Relative sigma of each drawn quantity at each setting, over 17 pixels per seed."""
    result = {}
    for dset in DSETS:
        samples = {key: [] for key in SPREAD_KEYS}
        test_current = nominal_parameters[dset]["i_ps"] / 4
        for seed in seeds:
            spice = bench.Spice(folder, header(folder, "header_mc.spice", seed), cells)
            body, control = spread_deck(dset, test_current)
            for old in ("dark.txt", "lit.txt"):
                if os.path.exists(os.path.join(folder, old)):
                    os.remove(os.path.join(folder, old))
            spice.run("spread_dset%d_seed%d" % (dset, seed), body, control)
            dark = read_print(os.path.join(folder, "dark.txt"))
            lit = read_print(os.path.join(folder, "lit.txt"))
            for k in range(PIXELS):
                try:
                    i_ps = dark["i(vf%d)" % k]
                    i_pl = dark["i(vfp%d)" % k]
                    i_n = -dark["i(vr%d)" % k]
                    stage_f = i_ps - lit["i(vf%d)" % k]
                    stage_fp = i_pl - lit["i(vfp%d)" % k]
                except KeyError as error:
                    fail("spread run at DSET %d, seed %d: %s not printed" % (dset, seed, error))
                samples["i_ps"].append(i_ps)
                samples["i_pl"].append(i_pl)
                samples["i_n"].append(i_n)
                samples["k_f"].append(stage_f / test_current)
                samples["k_fp"].append(stage_fp / test_current)
        result[dset] = {}
        for key, values in samples.items():
            values = numpy.asarray(values)
            if numpy.any(values <= 0):
                fail("spread run at DSET %d gave a non-positive %s" % (dset, key))
            result[dset][key] = float(numpy.std(values, ddof=1) / numpy.mean(values))
    return result


# ------------------------------------------------------------------------------
# Model rows under the direction sweep
# ------------------------------------------------------------------------------

def timing(dset):
    t_dark = T_NULL + 16 * STEP + 2e-6 + dset * STEP
    t_pref = t_dark + 24e-6
    t_end = t_pref + 16 * STEP + 2e-6 + (dset + 1) * 1.2e-6
    return t_dark, t_pref, t_end


def sweep_light(index, dset):
    t_dark, t_pref, t_end = timing(dset)
    lit_null = T_NULL + (16 - index) * STEP
    lit_pref = t_pref + index * STEP
    return ("Vlight%d light%d 0 pwl(0 0 %.6g 0 %.6g 1 %.6g 1 %.6g 0 %.6g 0 %.6g 1 %.6g 1)"
            % (index, index, lit_null, lit_null + EDGE, t_dark, t_dark + EDGE,
               lit_pref, lit_pref + EDGE, t_end))


def row_deck(rows):
    """Deck text for a batch of rows, each row a list of 17 parameter sets."""
    dset = rows[0][1]
    lines = [sweep_light(k, dset) for k in range(PIXELS)]
    saves = []
    for row, (pixels, _) in enumerate(rows):
        for k, parameters in enumerate(pixels):
            card = bench.model_card("p%d_%d" % (row, k), parameters)
            lines += [card,
                      "Gl%d_%d 0 pd%d_%d light%d 0 %.6g" % (row, k, row, k, k, bench.LIT),
                      "N%d_%d pd%d_%d f%d_%d fp%d_%d r%d_%d p%d_%d" % ((row, k) * 6)]
            saves.append("v(f%d_%d) v(fp%d_%d) v(r%d_%d)" % ((row, k) * 3))
    return "\n".join(lines), saves


def segments(time_axis, signals, start, stop):
    """Intervals inside [start, stop] where DIR = (FB xor RB) and (FPB xor FPNB)."""
    inside = (time_axis >= start) & (time_axis <= stop)
    cuts = [start, stop]
    for wave, trip in signals:
        cuts += list(delays.crossings(time_axis, wave, trip, True))
        cuts += list(delays.crossings(time_axis, wave, trip, False))
    cuts = numpy.unique(numpy.clip(cuts, start, stop))
    if not numpy.any(inside):
        return []
    middles = 0.5 * (cuts[:-1] + cuts[1:])
    low = [numpy.interp(middles, time_axis, wave) < trip for wave, trip in signals]
    f_low, r_low, fp_low, fpn_low = low
    direction = (f_low ^ r_low) & (fp_low ^ fpn_low)
    pulses = []
    begin = None
    for k, on in enumerate(direction):
        if on and begin is None:
            begin = cuts[k]
        if not on and begin is not None:
            pulses.append((begin, cuts[k]))
            begin = None
    if begin is not None:
        pulses.append((begin, cuts[-1]))
    return pulses


def count_row(time_axis, waves, row, trips, dset, min_width):
    t_dark, t_pref, t_end = timing(dset)
    missed = null = 0
    narrowest = numpy.inf
    for k in range(MATCHED):
        neighbour = k + 1
        signals = [(waves["f%d_%d" % (row, k)], trips["v_trip_f"]),
                   (waves["r%d_%d" % (row, k)], trips["v_trip_r"]),
                   (waves["fp%d_%d" % (row, k)], trips["v_trip_fp"]),
                   (waves["fp%d_%d" % (row, neighbour)], trips["v_trip_fp"])]
        preferred = [p for p in segments(time_axis, signals, t_pref, t_end) if p[1] - p[0] > min_width]
        nulls = [p for p in segments(time_axis, signals, T_NULL, t_dark) if p[1] - p[0] > min_width]
        missed += 0 if preferred else 1
        null += 1 if nulls else 0
        if preferred:
            narrowest = min(narrowest, max(p[1] - p[0] for p in preferred))
    return missed, null, narrowest


# spicelib reads the whole data block again for every trace, which takes
# gigabytes on a raw file of 20 rows, so the binary file is read in one go.
# The batches hold thousands of points of hundreds of vectors, and spicelib
# reads them far slower than the simulation makes them, so the binary table
# is read directly here (sokbias.delays.load serves the bench records).
def read_raw(path):
    with open(path, "rb") as f:
        data = f.read()
    start = data.find(b"Binary:\n")
    if start < 0:
        raise delays.DelayError("%s: not a binary raw file" % path)
    header = data[:start].decode("ascii", "replace").splitlines()
    count = points = None
    names = []
    for k, line in enumerate(header):
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [header[k + 1 + n].split()[1] for n in range(count)]
    if count is None or points is None or len(names) != count:
        raise delays.DelayError("%s: unreadable header" % path)
    values = numpy.frombuffer(data, dtype="<f8", offset=start + len(b"Binary:\n"))
    if values.size != count * points:
        raise delays.DelayError("%s: %d values where %d are due" % (path, values.size, count * points))
    table = values.reshape(points, count)
    waves = {delays._plain(name): table[:, n].copy() for n, name in enumerate(names)}
    time_axis = numpy.abs(waves.pop("time"))
    if numpy.any(numpy.diff(time_axis) < 0):
        raise delays.DelayError("%s: time axis is not monotonic" % path)
    return time_axis, waves


def run_batch(job):
    folder, index, rows, trips, min_width, max_step = job
    dset = rows[0][1]
    body, saves = row_deck(rows)
    _, _, t_end = timing(dset)
    name = "rows_dset%d_%04d" % (dset, index)
    control = "save %s\ntran 2n %.6g 0 %.6g\nwrite %s.raw" % (" ".join(saves), t_end, max_step, name)
    deck = "falsedir rows\n%s\n.control\nset num_threads=1\n%s\n.endc\n.end\n" % (body, control)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stdout + result.stderr:
        return name, None
    try:
        time_axis, waves = read_raw(os.path.join(folder, name + ".raw"))
        counts = [count_row(time_axis, waves, row, trips, dset, min_width) for row in range(len(rows))]
    except (delays.DelayError, KeyError) as error:
        with open(os.path.join(folder, name + ".log"), "a") as f:
            f.write("falsedir: %s\n" % error)
        return name, None
    os.remove(os.path.join(folder, name + ".raw"))
    return name, counts


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="False-direction rate of mismatched model rows.")
    parser.add_argument("--rows", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--mc-seeds", type=int, default=6, help="kit mismatch runs, 17 pixels each")
    parser.add_argument("--batch", type=int, default=20, help="rows per ngspice run")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--min-width", type=float, default=1e-9, help="shortest DIR pulse counted, s")
    parser.add_argument("--max-step", type=float, default=50e-9, help="largest time step, s")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "falsedir"))
    args = parser.parse_args()
    if not 1 <= args.jobs <= 2:
        fail("at most two jobs")

    started = time.time()
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)
    cells = write_setup(folder)

    try:
        nominal_parameters = nominal(folder, cells)
        sigma = spreads(folder, cells, range(1, args.mc_seeds + 1), nominal_parameters)
    except bench.BenchError as error:
        fail(str(error))

    # draws: one normal number per pixel and quantity, shared by both settings
    generator = numpy.random.default_rng(args.seed)
    draws = generator.standard_normal((args.rows, PIXELS, len(SPREAD_KEYS)))

    jobs = []
    for dset in DSETS:
        base = nominal_parameters[dset]
        rows = []
        for row in range(args.rows):
            pixels = []
            for k in range(PIXELS):
                parameters = dict(base)
                for q, key in enumerate(SPREAD_KEYS):
                    parameters[key] = base[key] * (1 + sigma[dset][key] * draws[row, k, q])
                pixels.append(parameters)
            rows.append((pixels, dset))
        trips = {key: base[key] for key in ("v_trip_f", "v_trip_r", "v_trip_fp")}
        for index, start in enumerate(range(0, args.rows, args.batch)):
            jobs.append((folder, index, rows[start:start + args.batch], trips, args.min_width,
                         args.max_step))

    with multiprocessing.Pool(args.jobs) as pool:
        results = pool.map(run_batch, jobs)

    failed = [name for name, counts in results if counts is None]
    if failed:
        fail("%d ngspice runs failed, first %s (see its log)" % (len(failed), failed[0]))

    print("seed = %d" % args.seed)
    print("rows = %d" % args.rows)
    print("mc_seeds = %d" % args.mc_seeds)
    for dset in DSETS:
        for key in SPREAD_KEYS:
            print("sigma_%s_pct_dset%d = %.4g" % (key, dset, 100 * sigma[dset][key]))
    total_events = total_false = 0
    for dset in DSETS:
        counts = [c for (name, batch) in results if name.startswith("rows_dset%d_" % dset) for c in batch]
        missed = sum(c[0] for c in counts)
        null = sum(c[1] for c in counts)
        narrowest = min(c[2] for c in counts)
        events = 2 * MATCHED * len(counts)
        total_events += events
        total_false += missed + null
        print("missed_preferred_dset%d = %d" % (dset, missed))
        print("null_pulses_dset%d = %d" % (dset, null))
        print("false_rate_dset%d = %.4g" % (dset, (missed + null) / events))
        print("narrowest_preferred_pulse_ns_dset%d = %.4g" % (dset, narrowest * 1e9))
    print("pixel_events = %d" % total_events)
    print("false_direction_rate = %.4g" % (total_false / total_events))
    print("run_minutes = %.3g" % ((time.time() - started) / 60))


if __name__ == "__main__":
    main()
