#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   datasheet curves from the records of sign-off runs
# ------------------------------------------------------------------------------
"""Draw the datasheet curves from the run folders that signoff leaves.

Nothing is simulated here. Every curve is read from the raw files and logs
of a finished run, and a record that is missing or unreadable stops the
plot with an error.
"""

import argparse
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from sokbias.delays import DelayError, load, read_raw, table_falls  # noqa: E402
from sokbias.delays import sample_runs as mismatch_samples  # noqa: E402

SIZE = (6.4, 4.8)
DPI = 100
MATCHED = 16
CORNERS = ("tt", "ss_cold", "ff_hot")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    with open(path) as text:
        return text.read()


def figure_in(text, name, where):
    """Value printed as "name = number", refused when absent or not a number."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not match:
        raise PlotError(f"{where}: {name} is not printed")
    try:
        value = float(match.group(1))
    except ValueError:
        raise PlotError(f"{where}: {name} = {match.group(1)} is not a number") from None
    if not numpy.isfinite(value):
        raise PlotError(f"{where}: {name} is {value}")
    return value


def deck_value(folder, pattern, what):
    """First group of pattern in the run.sp that signoff wrote for the run."""
    match = re.search(pattern, read_text(os.path.join(folder, "run.sp")), re.M)
    if not match:
        raise PlotError(f"{folder}/run.sp: no {what}")
    return float(match.group(1))


def read_sweep(path):
    """Scale and vectors of any ngspice raw file, the scale first."""
    try:
        return read_raw(path)
    except DelayError as error:
        raise PlotError(str(error)) from error


def transient(path):
    try:
        return load(path)
    except DelayError as error:
        raise PlotError(str(error)) from error


def pixel_falls(folder):
    """Fall delays in us at F of the matched pixels, from the table in post.log."""
    try:
        return numpy.array(table_falls(os.path.join(folder, "post.log"), MATCHED))
    except DelayError as error:
        raise PlotError(str(error)) from error


# ------------------------------------------------------------------------------
# Figure frame
# ------------------------------------------------------------------------------

def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, **options)


def finish(figure, png, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png}")


def grid(axis):
    axis.grid(True, linewidth=0.3)


# ------------------------------------------------------------------------------
# Light step
# ------------------------------------------------------------------------------

def plot_step(args):
    time, waves = transient(args.raw)
    micro = time * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2), dpi=DPI)

    axes[0].plot(micro, waves["light0"], color="black")
    axes[0].set_ylabel("light\n(lit level)")
    for pixel in range(MATCHED):
        axes[1].plot(micro, waves[f"xrow.xpix{pixel}.f"], linewidth=0.8)
        axes[2].plot(micro, waves[f"xrow.xpix{pixel}.r"], linewidth=0.8)
    axes[1].set_ylabel("F (V)")
    axes[2].set_ylabel("R (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        grid(axis)
    finish(figure, args.png, args.title)


# ------------------------------------------------------------------------------
# Delay against DSET
# ------------------------------------------------------------------------------

def stop_reason(run):
    """Where a run without figures stopped, from its ngspice log."""
    text = read_text(os.path.join(run, "run.log"))
    match = re.search(r"Timestep too small; time = (\S+),", text)
    if match:
        return f"stops at {float(match.group(1)) * 1e6:.2f} us, timestep too small"
    if re.search(r"operating point could not be simulated", text):
        return "operating point fails"
    return "no figures, see " + os.path.join(run, "run.log")


def delay_means(folders, corners):
    """Means in us as {(corner, dset): (fall, rise, run)}, and stopped runs.

    A later folder fills a setting that an earlier one left without figures.
    A setting that no folder holds at all is an error.
    """
    means, stopped = {}, {}
    for folder in folders:
        runs = glob.glob(os.path.join(folder, "spec", "mismatch", "*_dset_*"))
        if not runs:
            raise PlotError(f"{folder}: no mismatch runs")
        for run in sorted(runs):
            match = re.fullmatch(r"(\w+?)_dset_([0-9.]+)", os.path.basename(run))
            if not match or match.group(1) not in corners:
                continue
            key = (match.group(1), int(float(match.group(2))))
            if key in means:
                continue
            where = os.path.join(run, "post.log")
            if not os.path.isfile(where):
                stopped.setdefault(key, stop_reason(run))
                continue
            text = read_text(where)
            means[key] = (figure_in(text, "fall_mean_us", where),
                          figure_in(text, "rise_mean_us", where), run)

    for key in means:
        stopped.pop(key, None)
    missing = [f"{corner} DSET {dset}" for corner in corners for dset in range(4)
               if (corner, dset) not in means and (corner, dset) not in stopped]
    if missing:
        raise PlotError("no run of " + ", ".join(missing))
    return means, stopped


def inside(path, folders):
    path = os.path.abspath(path)
    return any(os.path.commonpath([path, os.path.abspath(folder)]) == os.path.abspath(folder)
               for folder in folders)


def plot_delays(args):
    corners = args.corners.split(",")
    means, stopped = delay_means(args.folders, corners)

    print(f"{'corner':<9} {'DSET':>4} {'fall_us':>8} {'rise_us':>8}  run")
    for corner in corners:
        for dset in range(4):
            if (corner, dset) in means:
                fall, rise, run = means[(corner, dset)]
                print(f"{corner:<9} {dset:>4} {fall:8.3f} {rise:8.3f}  {run}")
            else:
                print(f"{corner:<9} {dset:>4} {'-':>8} {'-':>8}  {stopped[(corner, dset)]}")

    figure, axis = new_figure()
    colours = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
    for corner in corners:
        settings = [dset for dset in range(4) if (corner, dset) in means]
        falls = [means[(corner, dset)][0] for dset in settings]
        rises = [means[(corner, dset)][1] for dset in settings]
        colour = colours.get(corner)
        axis.plot(settings, falls, "o-", color=colour, label=f"fall, {corner}")
        axis.plot(settings, rises, "s--", color=colour, label=f"rise, {corner}")
        for dset in settings:
            if inside(means[(corner, dset)][2], args.hollow):
                for value, marker in zip(means[(corner, dset)][:2], "os"):
                    axis.plot(dset, value, marker, color=colour, markerfacecolor="white")
    axis.set_xticks(range(4))
    axis.set_xlabel("DSET")
    axis.set_ylabel("delay, mean of 16 pixels (us)")
    axis.set_ylim(bottom=0)
    axis.legend(fontsize=8, ncol=3, loc="upper left")
    grid(axis)
    notes = [f"no point: {corner} DSET {dset}, {reason}"
             for (corner, dset), reason in sorted(stopped.items())]
    if args.hollow:
        notes.append(f"hollow: {args.hollow_label}")
    if notes:
        axis.text(0.99, 0.02, "\n".join(notes), transform=axis.transAxes, ha="right",
                  va="bottom", fontsize=7, color="tab:red")
    finish(figure, args.png, args.title)


# ------------------------------------------------------------------------------
# Reference current against supply
# ------------------------------------------------------------------------------

def plot_line(args):
    runs = []
    for folder in args.folders:
        raw = os.path.join(folder, "line.raw")
        if not os.path.isfile(raw):
            raise PlotError(f"{folder}: no line.raw, the line bench must write its sweep")
        scale, waves = read_sweep(raw)
        if "i(vmeter)" not in waves:
            raise PlotError(f"{raw}: holds no i(vmeter)")
        temp = deck_value(folder, r"^\.temp\s+(\S+)", ".temp line")
        text = read_text(os.path.join(folder, "run.log"))
        where = os.path.join(folder, "run.log")
        runs.append((temp, waves[scale], waves["i(vmeter)"],
                     figure_in(text, "iref_ua", where), figure_in(text, "iref_change_pct", where)))

    print(f"{'temp_C':>6} {'iref_ua_1v2':>11} {'change_pct':>10} "
          f"{'iref_ua_1v08':>12} {'iref_ua_1v32':>12}")
    figure, axis = new_figure()
    for temp, supply, current, nominal, change in sorted(runs, key=lambda run: run[0]):
        micro = current * 1e6
        print(f"{temp:6.0f} {nominal:11.4f} {change:10.3f} "
              f"{numpy.interp(1.08, supply, micro):12.4f} {numpy.interp(1.32, supply, micro):12.4f}")
        axis.plot(supply, micro, label=f"{temp:.0f} C ({change:.2f} % over the range)")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("Iref (uA)")
    axis.legend(fontsize=8)
    grid(axis)
    finish(figure, args.png, args.title)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def plot_startup(args):
    folder = args.folder
    time, waves = transient(os.path.join(folder, "ramp_1us.raw"))
    if "i(vmeter)" not in waves:
        raise PlotError(f"{folder}/ramp_1us.raw: holds no i(vmeter)")
    text = read_text(os.path.join(folder, "run.log"))
    where = os.path.join(folder, "run.log")
    operating = figure_in(text, "iop_ua_ramp_1us", where)
    t0 = figure_in(text, "t0_us_ramp_1us", where)
    settle = figure_in(read_text(os.path.join(folder, "post.log")), "settle_us_ramp_1us",
                       os.path.join(folder, "post.log"))
    vdd = deck_value(folder, r"^\.param\s+vdd\s*=\s*(\S+)", "vdd parameter")

    # The bench writes only the current, so the supply is drawn from its
    # source, a straight ramp from 0 V to VDD in 1 us.
    micro = time * 1e6
    supply = numpy.interp(micro, [0.0, 1.0], [0.0, vdd])
    current = waves["i(vmeter)"] * 1e6
    print(f"vdd = {vdd:g} V, operating point = {operating:.4f} uA, t0 = {t0:.3f} us, "
          f"settled {settle:.3f} us after t0")
    print(f"current at t0 = {numpy.interp(t0, micro, current):.4f} uA, "
          f"peak = {current.max():.4f} uA at {micro[numpy.argmax(current)]:.3f} us")

    figure, axis = new_figure()
    axis.plot(micro, current, color="black", label="Iref")
    axis.axhspan(0.99 * operating, 1.01 * operating, color="tab:green", alpha=0.25,
                 label=f"1 % band about {operating:.3f} uA")
    axis.axvline(t0, color="tab:blue", linestyle=":", label=f"t0 = {t0:.2f} us")
    axis.axvline(t0 + settle, color="tab:red", linestyle="--",
                 label=f"settled, t0 + {settle:.2f} us")
    axis.set_xlim(0, args.span)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("Iref (uA)")
    grid(axis)

    right = axis.twinx()
    right.plot(micro, supply, color="tab:gray", linewidth=0.8, label="VDD (source)")
    right.set_ylabel("VDD (V)")
    right.set_ylim(0, 1.5 * vdd)

    lines, labels = axis.get_legend_handles_labels()
    more, names = right.get_legend_handles_labels()
    axis.legend(lines + more, labels + names, fontsize=8, loc="lower right")
    finish(figure, args.png, args.title)


# ------------------------------------------------------------------------------
# Fall-delay spread over mismatch samples
# ------------------------------------------------------------------------------

def sample_runs(folder, dset):
    runs = mismatch_samples(folder, dset)
    if not runs:
        raise PlotError(f"{folder}: no mismatch samples at DSET {dset}")
    return runs


def plot_spread(args):
    figure, axes = new_figure(2, 2, width_ratios=(2.7, 1))
    bins = numpy.arange(-0.12, 0.1201, 0.01)

    for (axis, notes), dset in zip(axes, (0, 3)):
        runs = sample_runs(args.folder, dset)
        deviations, sigmas, stopped = [], [], []
        for run in runs:
            if not os.path.isfile(os.path.join(run, "post.log")):
                stopped.append(run.rsplit("_", 1)[1])
                continue
            falls = pixel_falls(run)
            text = read_text(os.path.join(run, "post.log"))
            sigmas.append(figure_in(text, "fall_sigma_pct", os.path.join(run, "post.log")))
            deviations.append(falls / falls.mean() - 1)
        if not sigmas:
            raise PlotError(f"{args.folder}: no mismatch sample at DSET {dset} has a figure")

        pooled = numpy.concatenate(deviations)
        outside = numpy.sum((pooled < bins[0]) | (pooled > bins[-1]))
        if outside:
            raise PlotError(f"DSET {dset}: {outside} pixels lie outside the histogram")
        print(f"DSET {dset}: {len(sigmas)} of {len(runs)} samples, {len(pooled)} pixels, "
              f"pooled sigma {100 * numpy.std(pooled, ddof=1):.2f} %, "
              f"sample sigma {min(sigmas):.2f} to {max(sigmas):.2f} % "
              f"(mean {numpy.mean(sigmas):.2f} %), "
              f"extremes {100 * pooled.min():+.1f} % and {100 * pooled.max():+.1f} %, "
              f"stopped: {' '.join(stopped) or 'none'}")

        axis.hist(100 * pooled, bins=100 * bins, color="tab:blue", edgecolor="black", linewidth=0.4)
        axis.set_ylabel("pixels")
        axis.set_title(f"DSET {dset}: {len(sigmas)} of {len(runs)} samples, {len(pooled)} pixels, "
                       f"sigma {100 * numpy.std(pooled, ddof=1):.2f} % pooled", fontsize=8)
        axis.set_xlabel("fall delay / row mean - 1 (%)", fontsize=8)
        grid(axis)

        values = [f"{sigma:.2f}" for sigma in sigmas]
        lines = [" ".join(values[start:start + 4]) for start in range(0, len(values), 4)]
        notes.axis("off")
        notes.text(0.0, 1.0, f"sigma/mean of each\nsample, DSET {dset} (%)\n\n" + "\n".join(lines),
                   transform=notes.transAxes, ha="left", va="top", fontsize=7, family="monospace")

    finish(figure, args.png, args.title)


# ------------------------------------------------------------------------------
# Tester sequence
# ------------------------------------------------------------------------------

def plot_tester(args):
    time, waves = transient(args.raw)
    micro = time * 1e6
    signals = (["tclk", "test_en", "inj_en"]
               + [f"inj{pixel}" for pixel in args.pixels]
               + [f"dir{pixel}" for pixel in args.pixels if pixel < MATCHED]
               + ["tdo"])
    missing = [name for name in signals if name not in waves]
    if missing:
        raise PlotError(f"{args.raw}: no {', '.join(missing)} in the record")
    supply = deck_value(os.path.dirname(os.path.abspath(args.raw)),
                        r"^\.param\s+vdd\s*=\s*(\S+)", "vdd parameter")

    figure, axis = new_figure()
    ticks = []
    for row, name in enumerate(signals):
        base = len(signals) - 1 - row
        axis.plot(micro, base + 0.8 * waves[name] / supply, linewidth=0.6, color="black")
        ticks.append((base + 0.4, name.upper()))
    axis.set_yticks([tick for tick, _ in ticks], [label for _, label in ticks], fontsize=7)
    axis.set_xlim(micro[0], micro[-1])
    axis.set_xlabel("time (us)")
    axis.set_ylabel(f"pin, 0 to VDD ({supply:g} V) each")
    axis.grid(True, axis="x", linewidth=0.3)
    if micro[-1] < args.end:
        axis.text(0.99, 0.01, f"record ends at {micro[-1]:.1f} us", transform=axis.transAxes,
                  ha="right", va="bottom", fontsize=7, color="tab:red")
    finish(figure, args.png, args.title)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="scripts/plots.py", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("step", help="light, F and R of one mismatch record")
    step.add_argument("raw")
    step.add_argument("png")
    step.add_argument("title")
    step.set_defaults(draw=plot_step)

    delays = commands.add_parser("delays", help="mean fall and rise delay against DSET")
    delays.add_argument("png")
    delays.add_argument("title")
    delays.add_argument("folders", nargs="+", help="signoff output folders of nominal mismatch runs")
    delays.add_argument("--corners", default=",".join(CORNERS))
    delays.add_argument("--hollow", action="append", default=[],
                        help="folder whose points are drawn hollow, may repeat")
    delays.add_argument("--hollow-label", default="another run", help="what the hollow points are")
    delays.set_defaults(draw=plot_delays)

    line = commands.add_parser("line", help="reference current against supply")
    line.add_argument("png")
    line.add_argument("title")
    line.add_argument("folders", nargs="+", help="run folders of the line bench, one a temperature")
    line.set_defaults(draw=plot_line)

    startup = commands.add_parser("startup", help="reference current after the 1 us ramp")
    startup.add_argument("png")
    startup.add_argument("title")
    startup.add_argument("folder", help="run folder of the start-up bench")
    startup.add_argument("--span", type=float, default=12.0, help="time shown (us)")
    startup.set_defaults(draw=plot_startup)

    spread = commands.add_parser("spread", help="fall-delay spread over mismatch samples")
    spread.add_argument("png")
    spread.add_argument("title")
    spread.add_argument("folder", help="signoff output folder of a mismatch run with samples")
    spread.set_defaults(draw=plot_spread)

    tester = commands.add_parser("tester", help="pins of the tester sequence")
    tester.add_argument("png")
    tester.add_argument("title")
    tester.add_argument("raw", help="run.raw of the tester bench")
    tester.add_argument("--pixels", type=int, nargs="+", default=[0, 1, 2, 15])
    tester.add_argument("--end", type=float, default=156.0, help="end of the full sequence (us)")
    tester.set_defaults(draw=plot_tester)

    args = parser.parse_args(argv)
    try:
        args.draw(args)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
