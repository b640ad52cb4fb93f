"""ngspice wrdata tables"""

import math
import os
from pathlib import Path

import numpy as np


class DataError(Exception):
    pass


def read_blocks(path, columns):
    """Read a table written with wr_singlescale and wr_vecnames, one block per header line."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    blocks, rows = [], None

    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue

        # a header starts a new block
        if tokens == list(columns):
            if rows is not None:
                blocks.append(rows)
            rows = []
            continue
        if rows is None:
            raise DataError(f"{path}:{number}: data before the header {' '.join(columns)}")

        # every data line holds one finite number per column
        if len(tokens) != len(columns):
            raise DataError(f"{path}:{number}: {len(tokens)} values where {len(columns)} are expected")
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: a value is not finite")
        rows.append(values)

    if rows is not None:
        blocks.append(rows)
    if not blocks:
        raise DataError(f"{path} holds no table with the columns {' '.join(columns)}")
    for rows in blocks:
        if len(rows) < 2:
            raise DataError(f"{path} holds a block of {len(rows)} rows")
    return [np.array(rows) for rows in blocks]


def header(path, choices):
    """The columns of a table, from its first line, which must match one of choices."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    with path.open(errors="replace") as table:
        first = table.readline().split()
    for columns in choices:
        if first == list(columns):
            return columns
    raise DataError(f"{path}:1: the header is not {' '.join(choices[0][:6])} ...")


def read_block(path, columns):
    """Read a table that must hold exactly one block."""
    blocks = read_blocks(path, columns)
    if len(blocks) != 1:
        raise DataError(f"{path} holds {len(blocks)} blocks where one is expected")
    return blocks[0]


def supply_of(block, column):
    """The supply of a block, which must be the same on every row."""
    values = block[:, column]
    supply = float(values[0])
    if supply <= 0 or np.max(np.abs(values - supply)) > 1e-6 * supply:
        raise DataError(f"the supply column is not one positive value ({values.min():g} to {values.max():g})")
    return supply


def run_folder(argv):
    """The folder named on the command line, else signoff's run folder, else the current one."""
    return Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
