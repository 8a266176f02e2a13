# ------------------------------------------------------------------------------
# oplog.py   how a row run reached its operating point
# ------------------------------------------------------------------------------
"""Operating point of a row run, read from its ngspice log.

ngspice tries Newton, then gmin stepping, then source stepping, and at last
finds the operating point with a transient from an unknown state. A row
run must not need that last fallback, because its bias lines can then start
unsettled and a latch metastable.
"""

import argparse
import os
import sys

FALLBACK = "Transient op started"
STEPPING = ("Starting dynamic gmin stepping", "Starting true gmin stepping", "Starting source stepping")
ANALYSIS = "Doing analysis at TEMP"


class LogError(Exception):
    pass


def operating_point(text):
    """(fallback, stepping) of one ngspice log, each 0 or 1."""
    if ANALYSIS not in text:
        raise LogError("the log holds no analysis")
    fallback = int(FALLBACK in text)
    stepping = int(any(note in text for note in STEPPING))
    return fallback, stepping


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sokbias.oplog",
                                     description="How a row run reached its operating point.")
    parser.add_argument("log", nargs="?", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    path = args.log
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            parser.error("no log given and SIGNOFF_DIR is not set")
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")

    try:
        with open(path, errors="replace") as text:
            fallback, stepping = operating_point(text.read())
    except (OSError, LogError) as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1

    print(f"op_stepping = {stepping}")
    print(f"op_fallback = {fallback}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
