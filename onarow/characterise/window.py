"""Leakage window of the read bitline and the choice of the read-stack length"""

import math

from onarow.measure.wrdata import DataError

# One selected cell reads while the 15 others of its column leak
UNSELECTED = 15

# The summed leak must stay below one tenth of the read current
RATIO_MIN = 10.0


def ratio(read, leak, unselected=UNSELECTED):
    """Read current over the summed off-current of the unselected stacks."""
    if read <= 0 or leak <= 0:
        raise DataError(f"a read current of {read:g} A against a leak of {leak:g} A")
    return read / (unselected * leak)


def least(rows, key):
    """The row with the least value of a key; the first of equal rows wins."""
    if not rows:
        raise DataError(f"no row to pick the least {key} from")
    best = rows[0]
    for row in rows[1:]:
        if row[key] < best[key]:
            best = row
    return best


def greatest(rows, key):
    """The row with the greatest value of a key; the first of equal rows wins."""
    if not rows:
        raise DataError(f"no row to pick the greatest {key} from")
    best = rows[0]
    for row in rows[1:]:
        if row[key] > best[key]:
            best = row
    return best


def worst_corners(rows, device, vdd):
    """For each length, the corner of the least ratio and the corner of the least read current."""
    lengths = sorted({row["length_um"] for row in rows if row["device"] == device and row["vdd"] == vdd})
    if not lengths:
        raise DataError(f"no read stack of {device} at {vdd:g} V")
    found = []
    for length in lengths:
        group = [row for row in rows if row["device"] == device and row["vdd"] == vdd and row["length_um"] == length]
        found.append({
            "length_um": length,
            "ratio": least(group, "ratio"),
            "read": least(group, "read_ua"),
        })
    return found


def choose_length(rows, device, vdd, corners):
    """The length of the largest worst-corner read current among those that keep the window at every corner."""
    worst = worst_corners(rows, device, vdd)
    for entry in worst:
        seen = {row["corner"] for row in rows
                if row["device"] == device and row["vdd"] == vdd and row["length_um"] == entry["length_um"]}
        missing = [corner for corner in corners if corner not in seen]
        if missing:
            raise DataError(f"{device} at L = {entry['length_um']:g} um has no read stack at {', '.join(missing)}")
    inside = [entry for entry in worst if entry["ratio"]["ratio"] >= RATIO_MIN]
    if not inside:
        raise DataError(f"no length of {device} keeps the window at {vdd:g} V")
    best = inside[0]
    for entry in inside[1:]:
        if entry["read"]["read_ua"] > best["read"]["read_ua"]:
            best = entry
    return best


def cross_corner_bound(rows, device, length):
    """The least read current of any corner and supply over the summed greatest leak of any, at one length."""
    group = [row for row in rows if row["device"] == device and row["length_um"] == length]
    if not group:
        raise DataError(f"no read stack of {device} at L = {length:g} um")
    weakest = least(group, "read_ua")
    leaks = [row for row in group if not math.isnan(row["leak_pa"])]
    if not leaks:
        raise DataError(f"no resolved leak of {device} at L = {length:g} um")
    strongest = greatest(leaks, "leak_pa")
    return weakest, strongest, ratio(weakest["read_ua"] * 1e-6, strongest["leak_pa"] * 1e-12)
