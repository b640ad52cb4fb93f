"""Read waveform picture for the documents"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from onarow.measure import read
import plotting  # noqa: E402

RUNS = Path("build/signoff/onarow/spec/read")

# A read-0 bit beside a read-1 bit of its RBL pair
QUIET, NEIGHBOUR = 2, 1


def plot(corner, png):
    folder = RUNS / corner
    figures = read.measure(folder)
    block = read.read_table(folder / read.TABLE, (read.COLUMNS,))
    time = (block[:, 0] - figures["start"]) * 1e9
    column = {name: block[:, index] for index, name in enumerate(read.COLUMNS)}
    shown = (time > -1.5) & (time < 4.0)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6), dpi=120)
    upper.plot(time[shown], column[f"v(re{read.WORD})"][shown], color="tab:gray", label=f"RE{read.WORD} (pin)")
    upper.plot(time[shown], column["v(xdut.pre_nb)"][shown], color="tab:olive", label="PRE_N, buffered")
    upper.plot(time[shown], column[f"v(xdut.rwl{read.WORD})"][shown], color="tab:purple",
               label=f"RWL{read.WORD}")
    upper.set_ylabel("V")
    upper.legend(loc="lower right", fontsize="small")

    lower.plot(time[shown], column[f"v(xdut.rbl{read.TIMED})"][shown], color="tab:red",
               label=f"RBL{read.TIMED}, reads 1")
    lower.plot(time[shown], column[f"v(q{read.TIMED})"][shown], color="tab:red", linestyle="--",
               label=f"Q{read.TIMED}")
    lower.plot(time[shown], column[f"v(xdut.rbl{NEIGHBOUR})"][shown], color="tab:orange",
               label=f"RBL{NEIGHBOUR}, reads 1")
    lower.plot(time[shown], column[f"v(xdut.rbl{QUIET})"][shown], color="tab:blue",
               label=f"RBL{QUIET}, reads 0 beside it")
    lower.plot(time[shown], column[f"v(q{QUIET})"][shown], color="tab:blue", linestyle="--", label=f"Q{QUIET}")
    lower.axhline(figures["switch"], color="black", linewidth=0.8, linestyle=":",
                  label=f"switching point, {figures['switch'] * 1e3:.0f} mV")
    lower.set_xlabel(f"time from RE{read.WORD} at VDD/2 (ns)")
    lower.set_ylabel("V")
    lower.legend(loc="center left", fontsize="small")
    upper.set_title(f"onarow_array8t_16x16 read of word {read.WORD}, {corner.split('_vdd_')[0]}, "
                    f"{figures['supply']:g} V")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    return plotting.run("plot_read", "RUN PNG (for example ss_n40 doc/read_ss_n40.png)", plot, argv, hint="; run signoff first")


if __name__ == "__main__":
    sys.exit(main())
