#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py   datasheet curves from the mismatch bench records
# ------------------------------------------------------------------------------
"""Usage: python3 scripts/plots.py RUN.raw OUT.png TITLE

Plots F and R of every pixel and the light of pixel 0 from one record of
the mismatch bench.
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, ".")
from sokbias.delays import load  # noqa: E402


def main(raw, png, title):
    time, waves = load(raw)
    micro = time * 1e6
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)

    axes[0].plot(micro, waves["light0"], color="black")
    axes[0].set_ylabel("light\n(lit level)")
    for pixel in range(16):
        axes[1].plot(micro, waves[f"xrow.xpix{pixel}.f"], linewidth=0.8)
        axes[2].plot(micro, waves[f"xrow.xpix{pixel}.r"], linewidth=0.8)
    axes[1].set_ylabel("F (V)")
    axes[2].set_ylabel("R (V)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
