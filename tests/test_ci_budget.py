"""CI budget table"""

import re
from pathlib import Path

import pytest

DOC = Path(__file__).resolve().parent.parent / "doc" / "ci_budget.md"
HEADER = ("Item", "Runs", "Simulated length", "Step", "Seconds per run", "Seconds")
TOTAL = "Total on one thread"
CORES = 2
SPLIT = f"On {CORES} cores"


class BudgetError(Exception):
    pass


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def number(text, where):
    if not re.fullmatch(r"\d+(\.\d+)?", text):
        raise BudgetError(f"{where}: '{text}' is not a number")
    return float(text)


def budget_rows(text):
    """Return the item rows and the two sum rows of the budget table, or raise BudgetError."""
    lines = text.splitlines()

    # find the table by its header
    starts = [index for index, line in enumerate(lines)
              if line.startswith("|") and tuple(cells(line)[:len(HEADER)]) == HEADER]
    if len(starts) != 1:
        raise BudgetError(f"{len(starts)} budget tables found, where exactly one is needed")
    start = starts[0]
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[start + 1].strip()):
        raise BudgetError("the budget table has no separator line below its header")

    # read every row up to the first line that is not part of the table
    items, sums = [], {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        row = cells(line)
        name = row[0]
        if len(row) < len(HEADER):
            raise BudgetError(f"{name}: {len(row)} cells, where {len(HEADER)} are needed")
        seconds = number(row[5], name)
        if name in (TOTAL, SPLIT):
            sums[name] = seconds
            continue
        items.append((name, number(row[1], name), number(row[4], name), seconds))
    if not items:
        raise BudgetError("the budget table has no item rows")
    for name in (TOTAL, SPLIT):
        if name not in sums:
            raise BudgetError(f"the budget table has no row '{name}'")
    return items, sums


def check(text):
    items, sums = budget_rows(text)

    # check each row against its runs, then the sums
    for name, runs, per_run, seconds in items:
        if abs(runs * per_run - seconds) > 0.5:
            raise BudgetError(f"{name}: {runs:g} runs of {per_run:g} s are not {seconds:g} s")
    total = sum(seconds for _, _, _, seconds in items)
    if abs(total - sums[TOTAL]) > 1e-6:
        raise BudgetError(f"the rows add up to {total:g} s, and the table says {sums[TOTAL]:g} s")
    if abs(sums[TOTAL] / CORES - sums[SPLIT]) > 1e-6:
        raise BudgetError(f"{sums[TOTAL]:g} s on {CORES} cores is not {sums[SPLIT]:g} s")
    return items, sums


def test_budget_adds_up():
    print("reading", DOC, flush=True)
    items, sums = check(DOC.read_text())
    print(f"{len(items)} rows, {sums[TOTAL]:g} s on one thread, {sums[SPLIT]:g} s on {CORES} cores", flush=True)


@pytest.mark.parametrize("change", (1, -1))
def test_changed_row_fails(change):
    text = DOC.read_text()
    items, _ = budget_rows(text)
    name, _, _, seconds = items[0]
    print(f"moving {name} by {change} s", flush=True)

    # rewrite the first row's seconds, leaving the sums as they are
    pattern = re.compile(rf"^(\| {re.escape(name)} \|.*\| ){seconds:g}( \|.*)$", re.M)
    changed, count = pattern.subn(rf"\g<1>{seconds + change:g}\g<2>", text)
    assert count == 1
    with pytest.raises(BudgetError):
        check(changed)


@pytest.mark.parametrize("cut", ("table", "total"))
def test_missing_parts_fail(cut):
    text = DOC.read_text()
    print(f"dropping the {cut} from the document", flush=True)
    if cut == "table":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("|"))
    else:
        text = "\n".join(line for line in text.splitlines() if not line.startswith(f"| {TOTAL} |"))
    with pytest.raises(BudgetError):
        check(text)
