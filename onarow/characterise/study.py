"""Runs of the characterisation decks and the figures read from them"""

import csv
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from onarow.characterise import decks, extract, window
from onarow.measure.wrdata import DataError, read_block

# A hung ngspice is stopped after this long and the run fails
TIMEOUT_S = 600

# The study's threshold and Ron must agree with ngspice's .op values to within these.
# The maximum-gm line carries mobility degradation and series resistance that BSIM4's
# vth leaves out, which moved it by up to 67 mV at 125 C.
VT_TOLERANCE_MV = 75.0
RON_TOLERANCE = 0.02

# Known disagreements, each with its reason. In the kit's nfet_01v8_lvt bin for L from
# 0.15 to 0.18 um, vth0 is -0.26 V, voff +0.21 V and kt1 -0.53 V, so the reported vth
# falls with temperature much faster than the current's own threshold does.
KNOWN_MISSES = {
    ("sky130_fd_pr__nfet_01v8_lvt", "ff_125", 0.15): "Vt of the L = 0.15 um lvt bin at ff_125",
}

PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b")

DEVICE_COLUMNS = (
    "device", "corner", "length_um", "vt_mv", "vt_op_mv", "dibl_mv", "vt_sat_mv", "swing_mv_dec",
    "id0_na", "ioff_pa", "ioff_eq10_pa", "ron_ohm", "ron_op_ohm", "ron_eq1_ohm", "mu_cox_ua_v2",
)
STACK_COLUMNS = ("device", "corner", "length_um", "vdd", "read_ua", "leak_pa", "ratio")


class RunError(Exception):
    pass


def run_deck(text, folder, timeout=TIMEOUT_S):
    """Run one deck in its own folder with ngspice in batch mode."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "-o", "run.log", "run.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{folder}: ngspice ran longer than {timeout} s") from None
    log = folder / "run.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in (text + result.stdout + result.stderr).splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise RunError(f"{folder}: ngspice failed: {detail}")
    return folder


def read_printed(path, names):
    """Values written by ngspice's print into a file, in the order of names."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise DataError(f"{path}:{number}: not a printed value: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.isfinite(value):
            raise DataError(f"{path}:{number}: the value is not finite")
        values[match.group(1).lower()] = value
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise DataError(f"{path} lacks {', '.join(missing)}")
    return [values[name.lower()] for name in names]


def current_columns(lengths):
    return ("v-sweep", *(f"i(va{index})" for index in range(len(lengths))))


def device_rows(folder, device, corner_name, lengths):
    """The figures of one device at one corner, one row per length."""
    folder = Path(folder)
    columns = current_columns(lengths)
    saturation = read_block(folder / "saturation.txt", columns)
    linear = read_block(folder / "linear.txt", columns)
    output = read_block(folder / "output.txt", columns)
    extract.check_sweep(saturation[:, 0], saturation[:, 1:], 0, decks.VDD, "saturation")
    extract.check_sweep(linear[:, 0], linear[:, 1:], 0, decks.VDD, "linear")
    extract.check_sweep(output[:, 0], output[:, 1:], 0, decks.VDS_RON_STOP, "output")
    if saturation.shape != linear.shape or np.any(saturation[:, 0] != linear[:, 0]):
        raise DataError(f"{folder}: the two transfer curves have different sweeps")

    count = len(lengths)
    thresholds = read_printed(folder / "op_vth.txt",
                              [f"{decks.model(device, index)}[vth]" for index in range(count)])
    conductances = read_printed(folder / "op_gds.txt",
                                [f"{decks.model(device, index)}[gds]" for index in range(count)])

    # uCox for eq. (1) comes from the longest device, where short-channel effects are least
    vgs = linear[:, 0]
    longest = int(np.argmax(lengths))
    _, gm_longest = extract.linear_threshold(vgs, linear[:, 1 + longest], decks.VDS_LINEAR)
    mu_cox = extract.mobility_capacitance(gm_longest, decks.WIDTH / lengths[longest], decks.VDS_LINEAR)

    rows = []
    for index, length in enumerate(lengths):
        squares = decks.WIDTH / length
        name = f"{device} L = {length:g} um at {corner_name}"
        saturation_ids = saturation[:, 1 + index]
        linear_ids = linear[:, 1 + index]
        try:
            extract.positive(saturation_ids, "saturation")
            threshold, _ = extract.linear_threshold(vgs, linear_ids, decks.VDS_LINEAR)
            shift = extract.dibl_shift(vgs, linear_ids, saturation_ids, squares)
            threshold_saturation = threshold - shift
            swing, _ = extract.least_swing(vgs, saturation_ids, threshold_saturation)
            unit = extract.unit_current(vgs, saturation_ids, threshold_saturation, squares)
            ron = extract.on_resistance(output[:, 0], output[:, 1 + index])
            ron_eq1 = extract.on_resistance_eq1(mu_cox, squares, decks.VDD - threshold)
        except DataError as error:
            raise DataError(f"{name}: {error}") from None
        if conductances[index] <= 0:
            raise DataError(f"{name}: .op gives gds = {conductances[index]:g} S")
        rows.append({
            "device": device,
            "corner": corner_name,
            "length_um": length,
            "vt_mv": threshold * 1e3,
            "vt_op_mv": thresholds[index] * 1e3,
            "dibl_mv": shift * 1e3,
            "vt_sat_mv": threshold_saturation * 1e3,
            "swing_mv_dec": swing * 1e3,
            "id0_na": unit * 1e9,
            "ioff_pa": extract.off_current(saturation_ids) * 1e12,
            "ioff_eq10_pa": extract.off_current_eq10(unit, squares, threshold_saturation, swing) * 1e12,
            "ron_ohm": ron,
            "ron_op_ohm": 1 / conductances[index] + decks.series_resistance(),
            "ron_eq1_ohm": ron_eq1,
            "mu_cox_ua_v2": mu_cox * 1e6,
        })
    return rows


def stack_rows(folder, device, corner_name, lengths, supplies=decks.STACK_SUPPLIES):
    """Read current and leak of one stack, per length and supply."""
    rows = []
    for supply in supplies:
        names = [name for index in range(len(lengths)) for name in (f"i(vr{index})", f"i(vl{index})")]
        values = read_printed(Path(folder) / f"stack_{supply:g}.txt", names)
        for index, length in enumerate(lengths):
            read, leak = values[2 * index], values[2 * index + 1]
            if leak < -extract.FLOOR_A:
                raise DataError(f"{device} L = {length:g} um at {corner_name}: the leak flows backwards ({leak:g} A)")

            # a leak below what ngspice resolves gives a ratio of at least the one at the floor
            resolved = leak >= extract.FLOOR_A
            rows.append({
                "device": device,
                "corner": corner_name,
                "length_um": length,
                "vdd": supply,
                "read_ua": read * 1e6,
                "leak_pa": leak * 1e12 if resolved else math.nan,
                "ratio": window.ratio(read, max(leak, extract.FLOOR_A)),
            })
    return rows


def disagreements(rows, vt_tolerance_mv=VT_TOLERANCE_MV, ron_tolerance=RON_TOLERANCE):
    """(device, corner, length) and a message for every figure further from its .op value than the tolerance."""
    found = []
    for row in rows:
        key = (row["device"], row["corner"], row["length_um"])
        where = f"{row['device']} L = {row['length_um']:g} um at {row['corner']}"
        vt_difference = row["vt_mv"] - row["vt_op_mv"]
        if not abs(vt_difference) <= vt_tolerance_mv:
            found.append((key, f"{where}: Vt {row['vt_mv']:.1f} mV against .op {row['vt_op_mv']:.1f} mV"))
        ron_difference = row["ron_ohm"] / row["ron_op_ohm"] - 1
        if not abs(ron_difference) <= ron_tolerance:
            found.append((key, f"{where}: Ron {row['ron_ohm']:.1f} Ohm against .op {row['ron_op_ohm']:.1f} Ohm"))
    return found


def study(out, corner_list, devices=decks.DEVICES, lengths=decks.LENGTHS, jobs=2, log=print):
    """Run every sweep and stack deck, one ngspice a folder, and return the device and stack rows."""
    out = Path(out)
    tasks = []
    for device in devices:
        for corner in corner_list:
            tasks.append(("sweep", device, corner, decks.sweep_deck(device, corner, lengths)))
            tasks.append(("stack", device, corner, decks.stack_deck(device, corner, lengths)))

    def work(task):
        kind, device, corner, text = task
        folder = run_deck(text, out / kind / device / corner.name)
        log(f"characterise: ran {kind} of {device} at {corner.name}")
        if kind == "sweep":
            return kind, device_rows(folder, device, corner.name, lengths)
        return kind, stack_rows(folder, device, corner.name, lengths)

    device_found, stack_found = [], []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for kind, rows in pool.map(work, tasks):
            (device_found if kind == "sweep" else stack_found).extend(rows)
    return device_found, stack_found


DEVICE_TABLE = "characterisation_devices.csv"
STACK_TABLE = "characterisation_stack.csv"


def read_tables(folder):
    """The device and read-stack tables that a study wrote into a folder."""
    folder = Path(folder)
    return read_csv(folder / DEVICE_TABLE, DEVICE_COLUMNS), read_csv(folder / STACK_TABLE, STACK_COLUMNS)


def write_csv(path, rows, columns, generator):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# written by {generator}\n")
        writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    return path


def read_csv(path, columns):
    """Rows of a CSV that this module wrote, with numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != tuple(columns):
        raise DataError(f"{path} has the columns {reader.fieldnames}, not {list(columns)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        parsed = {}
        for key in columns:
            value = row[key]
            if value is None:
                raise DataError(f"{path}: row {number} is short")
            if key in ("device", "corner"):
                parsed[key] = value
                continue
            try:
                parsed[key] = float(value)
            except ValueError:
                raise DataError(f"{path}: row {number}: {key} is {value!r}") from None
        rows.append(parsed)
    if not rows:
        raise DataError(f"{path} holds no row")
    return rows
