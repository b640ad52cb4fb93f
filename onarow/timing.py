"""Write timing table of the extracted 16x16 array"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).resolve().parent.parent / "doc" / "write_timing.csv"
COLUMNS = ("corner", "vdd", "t_pulse_ns", "t_hold_ns", "t_setup_ns", "resolution_ns", "run")
FIGURES = ("t_pulse_ns", "t_hold_ns", "t_setup_ns")

# The pulse search sets D up this long before WE rises, so a write that follows a change of D must leave D
# stable at least as long. At 1.0 V and ss_n40 the write driver's buf_4 needs most of it.
D_LEAD_NS = {1.2: 2.0, 1.0: 30.0}


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    t_pulse_ns: float
    t_hold_ns: float
    t_setup_ns: float
    resolution_ns: float
    run: str


def load(path=TABLE):
    """Return {(corner, vdd): Entry} from the committed table, whose comment lines start with #."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")

    entries = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}: row {number} holds {len(row)} fields where {len(COLUMNS)} are expected")
        fields = dict(zip(COLUMNS, row))
        try:
            vdd = float(fields["vdd"])
            values = {name: float(fields[name]) for name in (*FIGURES, "resolution_ns")}
        except ValueError:
            raise TableError(f"{path}: row {number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in (vdd, *values.values())):
            raise TableError(f"{path}: row {number} holds a value that is not finite")
        if values["t_pulse_ns"] <= 0 or values["t_hold_ns"] < 0 or values["resolution_ns"] <= 0:
            raise TableError(f"{path}: row {number} holds a pulse, hold or resolution out of range")
        key = (fields["corner"], round(vdd, 3))
        if key in entries:
            raise TableError(f"{path}: row {number} repeats {key[0]} at {key[1]} V")
        entries[key] = Entry(**values, run=fields["run"])
    if not entries:
        raise TableError(f"{path} holds no row")
    return entries


def supply_key(vdd):
    """The supply whose timing applies: 1.0 V below 1.1 V, else 1.2 V."""
    return 1.0 if float(vdd) < 1.1 else 1.2


def d_lead_ns(vdd):
    return D_LEAD_NS[supply_key(vdd)]


def entry(corner, vdd, path=TABLE):
    entries = load(path)
    key = (corner, round(float(vdd), 3))
    if key not in entries:
        raise TableError(f"{Path(path).name} has no row for {corner} at {key[1]} V")
    return entries[key]
