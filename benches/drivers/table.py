#!/usr/bin/env python3
# Read wordline driver attempts

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from onarow.characterise.write_timing import PRE_OFF_SHARE  # noqa: E402
from onarow.measure import read  # noqa: E402
from onarow.measure.column import crossing  # noqa: E402
from onarow.measure.wrdata import DataError  # noqa: E402

ARRAY = "onarow_array8t_16x16"
CORNERS = ("tt_27", "ss_27", "ff_27", "sf_27", "fs_27", "ss_n40", "ss_125", "ff_n40", "ff_125")
SUPPLIES = (1.2, 1.0)
BITS = 256

# The figures of each attempt that the design review records, as (row, corner, supply)
RECORDED = (
    ("rbl_swing", "ss_n40", 1.0), ("rbl_swing", "ss_27", 1.0), ("rbl_swing", "sf_27", 1.0),
    ("rbl_swing", "ss_n40", 1.2),
    ("read_access", "ss_n40", 1.0), ("read_access", "ss_27", 1.0), ("read_access", "sf_27", 1.0),
    ("read_access", "ss_n40", 1.2),
    ("read0_margin", "fs_27", 1.2), ("read0_margin", "fs_27", 1.0),
)

# Binding rows of the read path at 1.2 V, whose bounds are read from the configuration
BINDING = ("rbl_swing", "rbl_ratio", "read0_margin", "read_back")
CONFIGURATION = (ROOT / "signoff" / "onarow.limits.toml", ROOT / "signoff" / "onarow.toml")


def bounds(paths=CONFIGURATION):
    """{row: (bound, "max" or "min")} of the binding rows, from the specification and the configuration."""
    found = {}
    for path in paths:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DataError(f"{path} can't be read ({error})") from None
        for row in rows:
            if row.get("name") in BINDING and not row.get("stretch"):
                sense = "max" if "max" in row else "min"
                found[row["name"]] = (float(row[sense]), sense)
    missing = [name for name in BINDING if name not in found]
    if missing:
        raise DataError(f"no bound for {', '.join(missing)} in {', '.join(str(path) for path in paths)}")
    return found


def where(corner, supply):
    return f"{corner} vdd={supply:.1f}"


def values(out):
    """{(row, where): value} from the values.csv of a signoff sim run."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    found = {}
    with path.open(newline="") as source:
        for record in csv.DictReader(source):
            try:
                key = (record["row"], record["where"])
                value = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise DataError(f"{path}: a line can't be read ({error})") from None
            found[key] = value
    return found


def figure(found, row, corner, supply):
    key = (row, where(corner, supply))
    if key not in found:
        raise DataError(f"no {row} at {where(corner, supply)}")
    return found[key]


def worst(found, row, sense, supply):
    """(value, corner) of the worst figure of a row over the nine corners at one supply."""
    pairs = [(figure(found, row, corner, supply), corner) for corner in CORNERS]
    if sense == "max":
        return max(pairs, key=lambda pair: (pair[0], pair[1]))
    return min(pairs, key=lambda pair: (pair[0], pair[1]))


def binding_held(found, limits=None):
    """The binding rows at 1.2 V that miss, as text; empty when every one holds."""
    limits = bounds() if limits is None else limits
    missed = []
    for row in BINDING:
        bound, sense = limits[row]
        value, corner = worst(found, row, sense, 1.2)
        if (sense == "max" and value > bound) or (sense == "min" and value < bound):
            missed.append(f"{row} {value:g} at {corner}")
    return missed


def setup_lead(folder):
    """The lead of PRE_N over RE after which the buffered PRE_N is at 90% of VDD as RWL15 crosses VDD/2,
    from the delays of the two buffers in one read run (ns)."""
    path = Path(folder) / read.TABLE
    if not path.is_file():
        raise DataError(f"{path} is missing")
    block = read.read_table(path, (read.COLUMNS,))
    time = block[:, 0]
    supply = float(block[-1, read.COLUMNS.index("v(vdd)")])
    edges = {}
    for name, column, level in (("RE15", "v(re15)", supply / 2), ("PRE_N", "v(pre_n)", supply / 2),
                                ("the buffered PRE_N", "v(xdut.pre_nb)", PRE_OFF_SHARE * supply),
                                ("RWL15", "v(xdut.rwl15)", supply / 2)):
        found = crossing(time, block[:, read.COLUMNS.index(column)], level, 0.0, True)
        if found is None:
            raise DataError(f"{path}: {name} never rises through {level:.3f} V")
        edges[name] = found
    return ((edges["the buffered PRE_N"] - edges["PRE_N"]) - (edges["RWL15"] - edges["RE15"])) * 1e9


def outline(gds):
    """(width, height) of the array's boundary box in um."""
    if not Path(gds).is_file():
        raise DataError(f"{gds} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(ARRAY)
    if cell is None:
        raise DataError(f"{gds} holds no {ARRAY}")
    box = cell.dbbox()
    return box.width(), box.height()


def attempt(name, tree):
    tree = Path(tree)
    found = values(tree / "full")
    width, height = outline(tree / "build" / "gds" / f"{ARRAY}.gds")
    record = {"attempt": name, "width_um": width, "area_per_bit_um2": width * height / BITS}
    for row, corner, supply in RECORDED:
        record[f"{row} {corner} {supply:g}"] = figure(found, row, corner, supply)
    for row in ("rbl_swing", "read_access"):
        for supply in SUPPLIES:
            value, corner = worst(found, row, "max", supply)
            record[f"worst {row} {supply:.1f}"] = f"{value:g} at {corner}"
    record["binding rows missed at 1.2 V"] = ", ".join(binding_held(found)) or "none"
    for supply in SUPPLIES:
        run = tree / "full" / "spec" / "read" / f"ss_n40_vdd_{supply:.1f}"
        record[f"setup lead ss_n40 {supply:g}"] = setup_lead(run)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate read wordline driver attempts from their runs.")
    parser.add_argument("attempts", nargs="+", metavar="NAME=TREE",
                        help="an attempt's name and the tree that holds its build/ and its signoff sim run in full/")
    args = parser.parse_args(argv)
    records = []
    try:
        for item in args.attempts:
            name, separator, tree = item.partition("=")
            if not separator or not name or not tree:
                raise DataError(f"{item!r} is not NAME=TREE")
            print(f"table: reading {name} from {tree}", file=sys.stderr)
            records.append(attempt(name, tree))
    except DataError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    for record in records:
        print(record["attempt"])
        for key, value in record.items():
            if key != "attempt":
                print(f"  {key}: {value:.4g}" if isinstance(value, float) else f"  {key}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
