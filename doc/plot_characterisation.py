"""Characterisation pictures for the documents"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from onarow.characterise import study, window
from onarow.measure.wrdata import DataError

DOC = Path(__file__).resolve().parent
DEVICES = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt": "nfet_01v8_lvt"}
RUN = "python3 -m onarow.characterise --publish doc"


def series(rows, device, corner, key):
    picked = sorted((row for row in rows if row["device"] == device and row["corner"] == corner),
                    key=lambda row: row["length_um"])
    return [row["length_um"] for row in picked], [row[key] for row in picked]


def corners_of(rows):
    return list(dict.fromkeys(row["corner"] for row in rows))


def pair_figure(title):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), dpi=110, sharey=True)
    figure.suptitle(f"{title} ({RUN})", fontsize="small")
    return figure, axes


def finish(figure, axes, ylabel, name, log=False):
    for panel in axes:
        panel.set_xlabel("L (um)")
        panel.grid(True, which="both", alpha=0.3)
        if log:
            panel.set_yscale("log")
    axes[0].set_ylabel(ylabel)
    axes[-1].legend(fontsize="x-small", ncol=2)
    figure.tight_layout()
    figure.savefig(DOC / name)
    plt.close(figure)
    print(f"plot_characterisation: wrote doc/{name}")


def rolloff(rows):
    figure, axes = pair_figure("Threshold at VDS = 50 mV by maximum gm, and the .op vth (dots)")
    for panel, (device, label) in zip(axes, DEVICES.items()):
        for corner in corners_of(rows):
            lengths, values = series(rows, device, corner, "vt_mv")
            line, = panel.plot(lengths, values, marker="o", markersize=3, label=corner)
            lengths, values = series(rows, device, corner, "vt_op_mv")
            panel.plot(lengths, values, linestyle=":", color=line.get_color())
        panel.set_title(label)
    finish(figure, axes, "Vt (mV)", "characterisation_rolloff.png")


def swing(rows):
    figure, axes = pair_figure("Least subthreshold swing at VDS = 1.2 V")
    for panel, (device, label) in zip(axes, DEVICES.items()):
        for corner in corners_of(rows):
            panel.plot(*series(rows, device, corner, "swing_mv_dec"), marker="o", markersize=3, label=corner)
        panel.set_title(label)
    finish(figure, axes, "S (mV/decade)", "characterisation_swing.png")


def off_current(rows):
    figure, axes = pair_figure("Ioff at VGS = 0, VDS = 1.2 V (solid) and eq. (10) (dashed)")
    for panel, (device, label) in zip(axes, DEVICES.items()):
        for corner in ("ss_n40", "tt_27", "ff_125"):
            lengths, values = series(rows, device, corner, "ioff_pa")
            kept = [(length, value) for length, value in zip(lengths, values) if not math.isnan(value)]
            line, = panel.plot(*zip(*kept), marker="o", markersize=3, label=corner)
            panel.plot(*series(rows, device, corner, "ioff_eq10_pa"), linestyle="--", color=line.get_color())
        panel.set_title(label)
    finish(figure, axes, "Ioff (pA)", "characterisation_ioff.png", log=True)


def on_resistance(rows):
    figure, axes = pair_figure("Ron at VGS = 1.2 V near VDS = 0 (solid) and eq. (1) (dashed)")
    for panel, (device, label) in zip(axes, DEVICES.items()):
        for corner in ("ss_n40", "tt_27", "ff_125"):
            line, = panel.plot(*series(rows, device, corner, "ron_ohm"), marker="o", markersize=3, label=corner)
            panel.plot(*series(rows, device, corner, "ron_eq1_ohm"), linestyle="--", color=line.get_color())
        panel.set_title(label)
    finish(figure, axes, "Ron (Ohm)", "characterisation_ron.png")


def leakage_window(rows):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.8), dpi=110, sharey=True)
    figure.suptitle(f"Read current over 15 unselected nfet_01v8_lvt stacks ({RUN})", fontsize="small")
    device = "sky130_fd_pr__nfet_01v8_lvt"
    for panel, supply in zip(axes, (1.2, 1.0)):
        picked = [row for row in rows if row["vdd"] == supply]
        for corner in corners_of(picked):
            panel.plot(*series(picked, device, corner, "ratio"), marker="o", markersize=3, label=corner)
        panel.axhline(window.RATIO_MIN, color="black", linestyle="--", label="window")
        panel.set_title(f"VDD = {supply:g} V")
    finish(figure, axes, "read current / summed leak", "characterisation_window.png", log=True)


def main():
    try:
        rows, stacks = study.read_tables(DOC)
    except DataError as error:
        print(f"plot_characterisation: {error}; run make characterise first", file=sys.stderr)
        return 1
    rolloff(rows)
    swing(rows)
    off_current(rows)
    on_resistance(rows)
    leakage_window(stacks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
