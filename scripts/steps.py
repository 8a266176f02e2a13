"""Compare the figures of two step settings of the row configuration.

    python3 scripts/steps.py SIGNOFF STANDIN [STANDIN ...] [--config signoff/sokbias.toml]
                             [--labels "20 ns,5 ns"] [--against "the sign-off"] [--out FILE]

SIGNOFF is the spec folder of a sign-off run (20 ns maximum step), such as
build/signoff/sokbias/spec, and each STANDIN that of a run of the stand-in
(make standin, 5 ns), which may be run a bench at a time. --labels names
the two settings and --against the first in the title, so that the same
table judges another pair, such as a 10 ns stand-in against the 5 ns
reference (make standin10). A folder holds
values.csv and a folder for each run under its bench. values.csv leaves
out every row with a run that gave no value, so the figures are read from
the runs themselves: a run has a figure when its post step wrote post.log
and ngspice did not abort its transient, and its figure is the line
"name = value" of the row's figure in post.log or else run.log. A run
folder with no figure is a stopped run.

Runs are matched by row and place, with "tmax=..." taken out of the
place. A stand-in figure agrees with the sign-off when the two differ by
at most 1% of the row's limit (its upper limit where it has two), so that
a count with a limit of 0 must be equal. The table also says whether the
stand-in figure meets the row, and names the runs that stop at either
step. It writes reStructuredText, for doc/standin.rst.
"""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP = re.compile(r"\s*tmax=\S+")
LABELS = ("20 ns", "5 ns")      # the sign-off's step and the stand-in's
AGAINST = "the sign-off"        # the first setting, as the title names it
WHOLE = re.compile(r"=(-?\d+)\.0\b")


def limits(config):
    """Every [[spec]] row of a configuration and its includes, and its corners:
    ({name: row table}, [corner names])."""
    rows, corners = {}, []
    path = pathlib.Path(config)
    data = tomllib.loads(path.read_text())
    include = data.get("include")
    if include:
        for name in [include] if isinstance(include, str) else include:
            more, named = limits(ROOT / name)
            rows.update(more)
            corners += named
    corners += [corner["name"] for corner in data.get("corner", [])]
    for spec in data.get("spec", []):
        rows[spec["name"]] = dict(spec)
    return rows, corners


def bounds_of(spec):
    return spec.get("min"), spec.get("max")


def place_of(folder, corners):
    """'ss_cold_dset_3.0_tmax_5n_sample_2' -> 'ss_cold dset=3 sample 2'."""
    corner = next((c for c in sorted(corners, key=len, reverse=True)
                   if folder == c or folder.startswith(c + "_")), None)
    if corner is None:
        raise ValueError("%s: no corner of the configuration" % folder)
    words = folder[len(corner) + 1:].split("_") if folder != corner else []
    parts, sample = [], None
    while words:
        name = words.pop(0)
        if not words:
            raise ValueError("%s: a name without a value" % folder)
        value = words.pop(0)
        if name == "sample":
            sample = value
        elif name != "tmax":
            parts.append("%s=%s" % (name, value))
    place = " ".join([corner] + parts + (["sample %s" % sample] if sample else []))
    return WHOLE.sub(r"=\1", place)


def figure_of(run, key):
    """The figure named key of one run folder, or None when the run stopped."""
    post = run / "post.log"
    log = run / "run.log"
    if not post.is_file():
        return None
    if log.is_file() and "simulation(s) aborted" in log.read_text(errors="replace"):
        return None
    pattern = re.compile(r"^\s*%s\s*=\s*(\S+)" % re.escape(key), re.M)
    for path in (post, log):
        if path.is_file():
            found = pattern.findall(path.read_text(errors="replace"))
            if found:
                return float(found[-1])
    raise ValueError("%s: no figure %s" % (run, key))


def wanted(spec, place, corners):
    """Whether a run at place belongs to the row spec."""
    corner = place.split()[0]
    if corner not in spec.get("corners", corners):
        return False
    if ("sample" in place) != bool(spec.get("samples")):
        return False
    for name, values in spec.get("at", {}).items():
        if name in ("vdd", "temp"):
            continue
        values = values if isinstance(values, list) else [values]
        found = re.search(r"\b%s=(\S+)" % re.escape(name), place)
        if found is None or float(found.group(1)) not in [float(v) for v in values]:
            return False
    return True


def read(folder, rows, corners):
    """A spec folder -> {(row, place): figure or None for a stopped run}."""
    folder = pathlib.Path(folder)
    if not (folder / "values.csv").is_file():
        raise ValueError("%s: no values.csv" % folder)
    out = {}
    with open(folder / "values.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError("%s: no row, where and value columns" % (folder / "values.csv"))
        for line in reader:
            place = STEP.sub("", WHOLE.sub(r"=\1", line["where"])).strip()
            out[(line["row"], place)] = float(line["value"])
    for name, spec in rows.items():
        bench, _, key = spec.get("figure", "").partition(".")
        if not key or not (folder / bench).is_dir():
            continue
        for run in sorted((folder / bench).iterdir()):
            if not run.is_dir():
                continue
            place = place_of(run.name, corners)
            if wanted(spec, place, corners) and (name, place) not in out:
                out[(name, place)] = figure_of(run, key)
    return out


def tolerance(bounds):
    low, high = bounds_of(bounds)
    limit = high if high is not None else low
    return 0.01 * abs(limit)


def meets(value, bounds):
    low, high = bounds_of(bounds)
    return (low is None or value >= low) and (high is None or value <= high)


def compare(signoff, standin, rows, labels=LABELS):
    """One line per run of either setting of a row that the stand-in ran:
    (row, place, 20 ns, 5 ns, difference, tolerance, verdict), with the
    two settings named by labels."""
    first, second = labels
    lines = []
    ran = {row for row, _ in standin}
    for key in sorted(set(signoff) | set(standin)):
        row, place = key
        if row not in rows or row not in ran:
            continue
        spec = rows[row]
        a, b = signoff.get(key), standin.get(key)
        tol = tolerance(spec)
        diff = None
        if b is None:
            verdict = ("stopped at %s" if key in standin else "no %s run") % second
            if a is None:
                verdict = "stopped at both" if key in signoff and key in standin else verdict
        elif a is None:
            verdict = (("stopped at %s" if key in signoff else "no %s run") % first) + \
                ", " + ("meets" if meets(b, spec) else "misses")
        else:
            diff = b - a
            agree = abs(diff) <= tol + 1e-12
            verdict = ("agrees" if agree else "differs") + ", " + ("meets" if meets(b, spec) else "misses")
        lines.append((row, place, a, b, diff, tol, verdict))
    return lines


def number(value):
    return "" if value is None else "%.6g" % value


def table(lines, signoff_name, standin_name, labels=LABELS, against=AGAINST):
    first, second = labels
    head = ("Row", "Run", first, second, "Difference", "1% of limit", second + " figure")
    cells = [head] + [(row, place, number(a), number(b), number(d), number(t), v)
                      for row, place, a, b, d, t, v in lines]
    widths = [max(len(c[i]) for c in cells) for i in range(len(head))]
    rule = " ".join("=" * w for w in widths)
    title = "sokbias stand-in (%s) against %s" % (second, against)
    text = [
        "..",
        "   Generated by scripts/steps.py from %s (%s) and %s (%s);" % (signoff_name, first, standin_name, second),
        "   do not edit by hand.",
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "Each row run of the stand-in beside the same run of %s. A" % against,
        "figure agrees when the two differ by at most 1% of the row's limit;",
        "a run with no figure at one step is named as stopped there.",
        "",
        rule,
        " ".join(h.ljust(w) for h, w in zip(head, widths)).rstrip(),
        rule,
    ]
    for c in cells[1:]:
        text.append(" ".join(x.ljust(w) for x, w in zip(c, widths)).rstrip())
    text.append(rule)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("signoff", help="spec folder of the sign-off run")
    parser.add_argument("standin", nargs="+", help="spec folders of the stand-in")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "sokbias.toml"))
    parser.add_argument("--labels", default=",".join(LABELS),
                        help="names of the first and second setting, with a comma between them")
    parser.add_argument("--against", default=AGAINST, help="the first setting, as the title names it")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    labels = tuple(part.strip() for part in args.labels.split(","))
    if len(labels) != 2 or not all(labels):
        print("steps: --labels takes two names with a comma between them", file=sys.stderr)
        return 1
    try:
        rows, corners = limits(args.config)
        standin = {}
        for path in args.standin:
            standin.update(read(path, rows, corners))
        lines = compare(read(args.signoff, rows, corners), standin, rows, labels)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as err:
        print("steps: %s" % err, file=sys.stderr)
        return 1
    if not lines:
        print("steps: no run of a known row in either file", file=sys.stderr)
        return 1
    text = table(lines, args.signoff, ", ".join(args.standin), labels, args.against)
    if args.out:
        pathlib.Path(args.out).write_text(text)
    else:
        sys.stdout.write(text)
    differs = sum(1 for line in lines if line[6].startswith("differs"))
    stopped = sum(1 for line in lines if line[6].startswith("stopped"))
    print("steps: %d runs, %d differ by more than 1%% of their limit, %d stopped at one step"
          % (len(lines), differs, stopped), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
