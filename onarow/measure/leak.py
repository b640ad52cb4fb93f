"""Read bitline leak ratio"""

import sys
from pathlib import Path

from onarow.measure.wrdata import DataError, header, read_block, run_folder, supply_of

WORDS = BITS = 16
WORD, BIT = 15, 15

# gmin of the deck, and the tenfold lower gmin of its second analysis
GMIN = (1e-19, 1e-20)
TABLES = ("leak_dc.txt", "leak_dc_low_gmin.txt")

STORED = tuple(f"v(xdut.x{word}_{bit}.{node})" for node in ("s", "sb") for word in range(WORDS) for bit in range(BITS))
COLUMNS = ("v-sweep", "v(sel)", "i(vrbl)", "v(vdd)", f"v(xdut.rbl{BIT})",
           *(f"v(xdut.rwl{word})" for word in range(WORDS)), *STORED)
# The extracted array is flat, so signoff writes its stored nodes as xdut.x0_0_s and so on
EXTRACTED_COLUMNS = tuple(name.replace(".s)", "_s)").replace(".sb)", "_sb)") for name in COLUMNS)
FIRST_RWL = COLUMNS.index("v(xdut.rwl0)")
FIRST_STORED = COLUMNS.index(STORED[0])

# A node within this share of the supply from its rail counts as on it
STATE_SHARE = 0.1
# A tenfold lower gmin must move the leak by less than this share
GMIN_SHARE = 0.01
# RBL must sit this close to VDD, so that the precharge device and the keeper carry no current
FORCE_TOLERANCE_V = 1e-6
LISTED = 8


def stored(word, bit, selected):
    """The bit that a cell holds: every cell stores 1 but the selected one, which follows sel."""
    return int(selected) if (word, bit) == (WORD, BIT) else 1


def read_states(path):
    """Return (supply, {selected: row}) of one table, which must hold the two states once each."""
    block = read_block(path, header(path, (COLUMNS, EXTRACTED_COLUMNS)))
    supply = supply_of(block, COLUMNS.index("v(vdd)"))
    rows = {}
    for row in block:
        level = row[COLUMNS.index("v(sel)")]
        if abs(level - round(level)) > 1e-9 or round(level) not in (0, 1) or round(level) in rows:
            raise DataError(f"{path}: the rows are not one at sel = 0 and one at sel = 1")
        rows[int(round(level))] = row
    if len(rows) != 2:
        raise DataError(f"{path}: the rows are not one at sel = 0 and one at sel = 1")
    return supply, rows


def wrong_nodes(row, supply, selected):
    """Stored nodes and wordlines that are off their rails in one state."""
    wrong = []
    for word in range(WORDS):
        level = row[FIRST_RWL + word]
        high = word == WORD
        if (high and level < (1 - STATE_SHARE) * supply) or (not high and level > STATE_SHARE * supply):
            wrong.append(f"RWL{word} at {level:.4f} V")
    for index, name in enumerate(STORED):
        node = name.removeprefix("v(xdut.x").removesuffix(")")
        cell, kind = node.split(".")
        word, bit = map(int, cell.split("_"))
        rail = supply * (stored(word, bit, selected) ^ (kind == "sb"))
        level = row[FIRST_STORED + index]
        if abs(level - rail) > STATE_SHARE * supply:
            wrong.append(f"X{word}_{bit}.{kind.upper()} at {level:.4f} V")
    return wrong


def currents(path):
    """Return (supply, read current, leak) of one table after its state check."""
    supply, rows = read_states(path)
    for selected, row in rows.items():
        wrong = wrong_nodes(row, supply, selected)
        if wrong:
            shown = ", ".join(wrong[:LISTED]) + (f" and {len(wrong) - LISTED} more" if len(wrong) > LISTED else "")
            raise DataError(f"{Path(path).name}, sel = {selected}: {len(wrong)} nodes off their rails: {shown}")
        held = row[COLUMNS.index(f"v(xdut.rbl{BIT})")]
        if abs(held - supply) > FORCE_TOLERANCE_V:
            raise DataError(f"{Path(path).name}, sel = {selected}: RBL{BIT} at {held:.6f} V, not at VDD")

    # The source delivers the current that RBL draws, so its own current is negative. Both states carry the
    # leak of the 15 unselected cells, so the read current is their difference.
    drawn = {selected: -row[COLUMNS.index("i(vrbl)")] for selected, row in rows.items()}
    read, leak = drawn[1] - drawn[0], drawn[0]
    if not read > 0:
        raise DataError(f"{Path(path).name}: the read current is {read:g} A, not a current drawn from RBL")
    if not leak > 0:
        raise DataError(f"{Path(path).name}: the leak is {leak:g} A, not a current drawn from RBL")
    return supply, read, leak


def measure(folder):
    """Return (supply, read current, leak) at the lower gmin, or raise DataError where none may be printed."""
    folder = Path(folder)
    supply, read, leak = currents(folder / TABLES[0])
    low_supply, low_read, low_leak = currents(folder / TABLES[1])
    if abs(low_supply - supply) > 1e-6 * supply:
        raise DataError(f"the two tables hold different supplies ({supply:g} V and {low_supply:g} V)")

    # the leak must not depend on gmin
    moved = abs(low_leak - leak) / leak
    if moved >= GMIN_SHARE:
        raise DataError(f"the leak moves by {moved:.1%} from gmin {GMIN[0]:g} to {GMIN[1]:g} "
                        f"({leak:.4g} A to {low_leak:.4g} A), so it is not resolved")
    if abs(low_read - read) / read >= GMIN_SHARE:
        raise DataError(f"the read current moves from {read:.4g} A to {low_read:.4g} A with gmin")
    return supply, low_read, low_leak


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        supply, read, leak = measure(run_folder(argv))
    except (DataError, ValueError) as error:
        print(f"leak: {error}", file=sys.stderr)
        return 1
    print(f"leak: supply {supply:g} V, every stored node and wordline on its rail in both states", file=sys.stderr)
    print(f"ratio = {read / leak:.6g}")
    print(f"read_ua = {read * 1e6:.6g}")
    print(f"leak_pa = {leak * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
