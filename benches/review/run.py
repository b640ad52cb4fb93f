#!/usr/bin/env python3
# Review-case study runner

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "review"
RUNS = ROOT / "build" / "review"
NETLIST = ROOT / "build" / "spice" / "onarow_bitcell8t.spice"
TIMEOUT_S = 300

DECKS = {
    "rbl_droop": ("ff_125", [
        "t_half_us", "v_rbl_15u6", "droop_20u_mv", "leak_start_na", "leak_half_na",
        "t_half_all0_us", "v_rbl_15u6_all0", "droop_20u_all0_mv", "leak_start_all0_na",
    ]),
    "d_hold": ("ss_n40", [
        "flipped", "s_final", "t_hold_ps", "wwl_fall_ps", "wblb_fall_ps",
    ]),
    "read_during_write": ("tt_27", [
        "q1", "q0", "q1_v", "q0_v", "rbl0_v", "rbl1_v", "write_ps", "read_old", "read_new",
    ]),
    "pd_width": ("fs_27", ["margin_pd055_mv", "margin_pd042_mv"]),
}

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) =(.*)$")


class ReviewError(Exception):
    pass


def parse_figures(text, names):
    figures = {}

    # read every name = number line
    for line in text.splitlines():
        if line.startswith("Error"):
            raise ReviewError(f"ngspice reported: {line.strip()}")
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names + ["state_ok"]:
            continue
        name, value = match.group(1), match.group(2).strip()
        if name in figures:
            raise ReviewError(f"{name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ReviewError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ReviewError(f"{name} is not finite: {value!r}")
        figures[name] = number

    # the state check gates every figure
    if figures.get("state_ok") != 1:
        raise ReviewError("the state check did not pass")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReviewError(f"missing figures: {', '.join(missing)}")
    return {name: figures[name] for name in names}


def kit_files():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ReviewError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "sky130A"
    files = [
        kit / "libs.tech" / "combined" / "sky130.lib.spice",
        kit / "libs.tech" / "combined" / "spinit",
        kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice",
    ]
    for path in files:
        if not path.is_file():
            raise ReviewError(f"missing kit file {path}")
    return files


def run_deck(name, names, command=("ngspice", "-b"), spinit=None):
    deck = BENCHES / f"{name}.sp"
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    if spinit:
        shutil.copyfile(spinit, folder / ".spiceinit")

    # run in the deck's own folder
    start = time.monotonic()
    try:
        result = subprocess.run([*command, str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise ReviewError(f"{name}: {command[0]} was not found") from None
    except subprocess.TimeoutExpired:
        raise ReviewError(f"{name}: no result after {TIMEOUT_S} s") from None
    seconds = time.monotonic() - start
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    # check the exit and the figures
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise ReviewError(f"{name}: exit {result.returncode}: {' | '.join(tail)}")
    try:
        figures = parse_figures(result.stdout + result.stderr, names)
    except ReviewError as error:
        raise ReviewError(f"{name}: {error}") from None
    return figures, seconds


def main():
    try:
        _, spinit, _ = kit_files()
        if not NETLIST.is_file():
            raise ReviewError(f"missing {NETLIST.relative_to(ROOT)}, run make netlists first")
    except ReviewError as error:
        print(f"FAIL: {error}")
        return 1

    # start every deck at once, one ngspice thread each
    print(f"running {len(DECKS)} decks under {RUNS.relative_to(ROOT)}", flush=True)
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
        jobs = {name: pool.submit(run_deck, name, names, spinit=spinit)
                for name, (_, names) in DECKS.items()}
        for name, job in jobs.items():
            try:
                results[name] = job.result()
                print(f"{name}: done in {results[name][1]:.0f} s", flush=True)
            except ReviewError as error:
                failures.append(str(error))
                print(f"{name}: FAIL", flush=True)

    # print the table
    print()
    print(f"{'deck':<20} {'corner':<8} {'figure':<20} {'value':>12}")
    for name, (figures, _) in results.items():
        for figure, value in figures.items():
            print(f"{name:<20} {DECKS[name][0]:<8} {figure:<20} {value:>12.4g}")
    for failure in failures:
        print(f"FAIL: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
