"""Butterfly picture for the documents"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from onarow.measure.butterfly import read_butterfly, squares
import plotting  # noqa: E402

RUNS = Path("build/signoff/onarow/spec/hold")


def plot(corner, png):
    supply, s_sweep, sb_of_s, sb_sweep, s_of_sb = read_butterfly(RUNS / corner)
    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=120)
    axes.plot(s_sweep, sb_of_s, color="tab:blue", label="SB against S")
    axes.plot(s_of_sb, sb_sweep, color="tab:red", label="S against SB")

    # draw the largest square of each lobe
    for side, left, bottom in squares(s_sweep, sb_of_s, sb_sweep, s_of_sb):
        axes.add_patch(plt.Rectangle((left, bottom), side, side, fill=False, color="black", linestyle="--"))
        axes.annotate(f"{side * 1e3:.0f} mV", (left + side / 2, bottom + side / 2), ha="center", va="center")

    axes.set_xlim(0, supply)
    axes.set_ylim(0, supply)
    axes.set_aspect("equal")
    axes.set_xlabel("S (V)")
    axes.set_ylabel("SB (V)")
    axes.set_title(f"onarow_bitcell8t hold, {corner}, {supply:g} V")
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    return plotting.run("plot_butterfly", "CORNER PNG (for example sf_27 doc/butterfly_sf_27.png)", plot, argv, hint="; run signoff first")


if __name__ == "__main__":
    sys.exit(main())
