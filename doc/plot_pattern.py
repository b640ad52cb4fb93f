"""Pattern waveform picture for the documents"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path[:0] = [str(Path(__file__).resolve().parent.parent)]

from onarow.measure import pattern  # noqa: E402
import plotting  # noqa: E402

# The first counted cycles
SHOWN = (3, 4, 5)


def plot(folder, png):
    folder = Path(folder)
    cycles, figures = pattern.measure(folder)
    block = pattern.read_table(folder / pattern.TABLE, (pattern.COLUMNS,))
    column = {name: block[:, index] for index, name in enumerate(pattern.COLUMNS)}
    first, last = SHOWN[0], SHOWN[-1]
    begin = figures["starts"][first - 1] - 0.1 * figures["cycle"]
    end = figures["starts"][last - 1] + figures["cycle"]
    time = block[:, 0]
    shown = (time >= begin) & (time <= end)
    nanoseconds = time[shown] * 1e9

    # pick a data bit that changes between the shown writes
    written = [cycles[number - 1].data for number in SHOWN]
    data_bit = next((bit for bit in range(pattern.BITS)
                     if len({pattern.bit_of(data, bit) for data in written}) == 2), 0)

    # draw the write port, the read port and the read data
    figure, (writes, reads, outputs) = plt.subplots(3, 1, sharex=True, figsize=(7.2, 7.0), dpi=120)
    for name, label, color in (("v(we0)", "WE0", "tab:blue"), ("v(we15)", "WE15", "tab:orange"),
                               ("v(xdut.wwl15)", "WWL15", "tab:red"),
                               (f"v(d{data_bit})", f"D{data_bit}", "tab:gray")):
        writes.plot(nanoseconds, column[name][shown], color=color, label=label)
    writes.set_ylabel("V")
    writes.legend(loc="upper right", fontsize="small", ncol=4)

    for name, label, color in (("v(re0)", "RE0", "tab:blue"), ("v(re15)", "RE15", "tab:orange"),
                               ("v(pre_n)", "PRE_N", "tab:olive")):
        reads.plot(nanoseconds, column[name][shown], color=color, label=label)
    reads.set_ylabel("V")
    reads.legend(loc="upper right", fontsize="small", ncol=3)

    # colour every Q in each cycle by the value that its read expects
    labelled = set()
    for number in SHOWN:
        expected = figures["expected"][number]
        part = (time >= figures["starts"][number - 1]) & (time <= figures["starts"][number - 1] + figures["cycle"])
        for bit in range(pattern.BITS):
            high = pattern.bit_of(expected, bit)
            label = None if high in labelled else ("Q, expects 1" if high else "Q, expects 0")
            labelled.add(high)
            outputs.plot(time[part] * 1e9, column[f"v(q{bit})"][part], linewidth=0.8,
                         color="tab:red" if high else "tab:blue", label=label)
        rise, fall = figures["windows"][number]
        outputs.axvspan(rise * 1e9, fall * 1e9, color="tab:gray", alpha=0.15)
    outputs.axhline(figures["supply"] / 2, color="black", linewidth=0.8, linestyle=":", label="VDD/2")
    outputs.set_xlabel("time (ns)")
    outputs.set_ylabel("V")
    outputs.legend(loc="upper right", fontsize="small", ncol=3)

    words = ", ".join(f"{number} reads word {cycles[number - 1].read}" for number in SHOWN)
    writes.set_title(f"onarow_array8t_16x16 pattern, {figures['supply']:.1f} V, {figures['cycle'] * 1e9:g} ns "
                     f"cycle\ncycle {words}; read windows shaded", fontsize="medium")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    return plotting.run("plot_pattern", "RUN_FOLDER PNG", plot, argv)


if __name__ == "__main__":
    sys.exit(main())
