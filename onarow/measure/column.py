"""Column keeper hold and read swing"""

import sys
from pathlib import Path

import numpy as np

from onarow.measure.wrdata import DataError, read_block, run_folder, supply_of

WORDS = 16
SELECTED = 15
COLUMNS = ("time", "v(q)", "v(rbl)", "v(rwl15)", "v(pre_n)",
           *(f"v(xdut.x{word}.s)" for word in range(WORDS)), "v(vdd)", "i(vforce)")
SUPPLY_COLUMN = COLUMNS.index("v(vdd)")
FORCE_COLUMN = COLUMNS.index("i(vforce)")
# The extracted column is flat, so signoff writes its stored nodes as xdut.x0_s and so on
EXTRACTED_COLUMNS = tuple(name.replace(".s)", "_s)") for name in COLUMNS)

# Every cell is written and the precharge is still on at this time, and RWL15 rises 2 ns later
CHECK_S = 18e-9
# A stored node within this share of the supply from its rail counts as a clean 1 or 0
STATE_SHARE = 0.1
KEEP_WINDOW_S = 20e-6
SWING_V = 0.15
# Q of a read of 1 is watched for this long after RWL15 falls, and a hold that outlasts it prints only the window
HOLD_WINDOW_S = 200e-6

# RBL is tied to vforce after each window: at VDD for the column's leak and at VDD - 150 mV for the
# keeper's current in the keep part, and at VDD for the read current in the swing part
LEAK_S = 20.2e-6
KEEPER_S = 20.35e-6
READ_S = 45e-9
# RBL must sit this close to the level that vforce holds it at
FORCE_TOLERANCE_V = 2e-3
# A leak below ten times ngspice's default abstol (1 pA) is not resolved by the transient, so no keeper ratio is printed
LEAK_FLOOR_A = 10e-12


def crossing(time, values, level, after, rising):
    """The first time after `after` at which values cross level in one direction, or None."""
    later = time > after
    times = np.concatenate([[after], time[later]])
    distance = np.concatenate([[np.interp(after, time, values)], values[later]]) - level
    if not rising:
        distance = -distance
    found = np.nonzero((distance[:-1] < 0) & (distance[1:] >= 0))[0]
    if found.size == 0:
        return None
    index = found[0]
    share = distance[index] / (distance[index] - distance[index + 1])
    return float(times[index] + share * (times[index + 1] - times[index]))


def check_states(time, stored, supply, bits, part, when=CHECK_S):
    """Raise unless every stored node sits near the rail of its bit at when."""
    wrong = []
    for word, bit in enumerate(bits):
        level = float(np.interp(when, time, stored[:, word]))
        if (bit and level < (1 - STATE_SHARE) * supply) or (not bit and level > STATE_SHARE * supply):
            wrong.append(f"word {word} holds S = {level:.4f} V where {bit} is written")
    if wrong:
        raise DataError(f"{part} part at {when * 1e9:g} ns: " + ", ".join(wrong))


def header(path):
    """The columns of a table, from its first line."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    with path.open(errors="replace") as table:
        first = table.readline().split()
    for columns in (COLUMNS, EXTRACTED_COLUMNS):
        if first == list(columns):
            return columns
    raise DataError(f"{path}:1: the header is not {' '.join(COLUMNS)}")


def read_part(path, bits, part, settled=False):
    """Return (supply, time, Q, RBL, RWL15, PRE_N, current drawn from vforce) of one part, after its state check,
    which is repeated at the last sample when settled is set."""
    block = read_block(path, header(path))
    supply = supply_of(block, SUPPLY_COLUMN)
    time = block[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not rise")
    if time[0] > 0 or time[-1] <= CHECK_S:
        raise DataError(f"{path}: the run covers {time[0]:g} to {time[-1]:g} s, not the state check")

    # check that RWL15 is still low at the state check
    wordline = block[:, 3]
    if np.max(wordline[time <= CHECK_S]) > STATE_SHARE * supply:
        raise DataError(f"{part} part: RWL15 rises before the state check at {CHECK_S * 1e9:g} ns")
    check_states(time, block[:, 5:5 + WORDS], supply, bits, part)
    if settled:
        check_states(time, block[:, 5:5 + WORDS], supply, bits, part, when=time[-1])
    return supply, time, block[:, 1], block[:, 2], wordline, block[:, 4], -block[:, FORCE_COLUMN]


def forced(time, bitline, drawn, when, level, part):
    """The current that the column draws from vforce at a time when RBL must sit at level."""
    if time[-1] < when:
        raise DataError(f"{part} part: the run ends before {when * 1e9:g} ns")
    held = float(np.interp(when, time, bitline))
    if abs(held - level) > FORCE_TOLERANCE_V:
        raise DataError(f"{part} part: RBL is {held:.4f} V at {when * 1e9:g} ns where vforce holds {level:.4f} V")
    return float(np.interp(when, time, drawn))


def keeper(leak, held, read):
    """The keeper's current over the column's leak (None where the leak is not resolved) and over the read current.

    leak is drawn with RBL at VDD, where the keeper carries nothing, held with RBL 150 mV lower, where the
    keeper pushes against the same leak, and read with the selected cell at 1 and RBL at VDD."""
    pushed = leak - held
    if pushed <= 0:
        raise DataError(f"no keeper current: the column draws {leak:.4g} A at VDD and {held:.4g} A 150 mV lower")
    if read <= 0:
        raise DataError(f"no read current: the column draws {read:.4g} A from RBL with the selected cell at 1")
    ratio = pushed / leak if leak >= LEAK_FLOOR_A else None
    return pushed, ratio, pushed / read


def keep(time, output, wordline, precharge, supply):
    """1 when Q stays below VDD/2 for the whole window after RWL15 rises, else 0; and the peak of Q."""
    start = crossing(time, wordline, supply / 2, CHECK_S, rising=True)
    if start is None:
        raise DataError("keep part: RWL15 never rises through VDD/2")
    end = start + KEEP_WINDOW_S
    if time[-1] < end:
        raise DataError(f"keep part: the run ends {(end - time[-1]) * 1e9:.1f} ns before the window does")

    # check that RWL15 stays high and PRE_N stays off in the window
    inside = (time > start) & (time < end)
    edges = [start, end]
    if np.min(np.concatenate([np.interp(edges, time, wordline), wordline[inside]])) < supply / 2:
        raise DataError("keep part: RWL15 falls below VDD/2 inside the window")
    if np.min(np.concatenate([np.interp(edges, time, precharge), precharge[inside]])) < supply / 2:
        raise DataError("keep part: PRE_N is below VDD/2 inside the window")

    peak = float(np.max(np.concatenate([np.interp(edges, time, output), output[inside]])))
    return int(peak < supply / 2), peak


def swing(time, output, bitline, wordline, supply):
    """Return (swing_ns, access_ns), both from RWL15 crossing VDD/2."""
    start = crossing(time, wordline, supply / 2, CHECK_S, rising=True)
    if start is None:
        raise DataError("swing part: RWL15 never rises through VDD/2")
    if np.interp(start, time, bitline) <= supply - SWING_V:
        raise DataError("swing part: RBL is already 150 mV down when RWL15 rises")
    if np.interp(start, time, output) >= supply / 2:
        raise DataError("swing part: Q is already above VDD/2 when RWL15 rises")

    dropped = crossing(time, bitline, supply - SWING_V, start, rising=False)
    if dropped is None:
        raise DataError(f"swing part: RBL never falls 150 mV (lowest {np.min(bitline[time > start]):.4f} V)")
    risen = crossing(time, output, supply / 2, start, rising=True)
    if risen is None:
        raise DataError(f"swing part: Q never rises through VDD/2 (highest {np.max(output[time > start]):.4f} V)")
    return (dropped - start) * 1e9, (risen - start) * 1e9


def hold(time, output, bitline, wordline, precharge, supply):
    """Return (seconds from RWL15 falling to Q falling, both through VDD/2, or None where Q holds through the
    window; RBL and Q as RWL15 falls)."""
    risen = crossing(time, wordline, supply / 2, CHECK_S, rising=True)
    if risen is None:
        raise DataError("hold part: RWL15 never rises through VDD/2")
    start = crossing(time, wordline, supply / 2, risen, rising=False)
    if start is None:
        raise DataError("hold part: RWL15 never falls through VDD/2")
    end = start + HOLD_WINDOW_S
    if time[-1] < end:
        raise DataError(f"hold part: the run ends {(end - time[-1]) * 1e9:.1f} ns before the window does")

    # check that a read of 1 left RBL low and Q high
    left = float(np.interp(start, time, bitline))
    output_left = float(np.interp(start, time, output))
    if left > STATE_SHARE * supply or output_left < (1 - STATE_SHARE) * supply:
        raise DataError(f"hold part: RBL is {left:.4f} V and Q {output_left:.4f} V as RWL15 falls, "
                        "which is not the end of a read of 1")

    # check that RWL15 stays low and PRE_N stays high in the window
    inside = (time > start) & (time < end)
    edges = [start, end]
    if np.max(np.concatenate([np.interp(edges, time, wordline), wordline[inside]])) > supply / 2:
        raise DataError("hold part: RWL15 rises above VDD/2 inside the window")
    if np.min(np.concatenate([np.interp(edges, time, precharge), precharge[inside]])) < (1 - STATE_SHARE) * supply:
        raise DataError(f"hold part: PRE_N is below {1 - STATE_SHARE:.0%} of VDD inside the window")

    fallen = crossing(time, output, supply / 2, start, rising=False)
    if fallen is None or fallen > end:
        return None, left, output_left
    return fallen - start, left, output_left


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(run_folder(argv))
    keep_bits = [int(word != SELECTED) for word in range(WORDS)]
    swing_bits = [1 - bit for bit in keep_bits]
    try:
        # judge the keeper on a long read of 0
        supply, time, output, bitline, wordline, precharge, drawn = read_part(
            folder / "column_keep.txt", keep_bits, "keep")
        keep_ok, peak = keep(time, output, wordline, precharge, supply)

        # measure the leak and the keeper with RBL held after the window
        leak = forced(time, bitline, drawn, LEAK_S, supply, "keep")
        held = forced(time, bitline, drawn, KEEPER_S, supply - SWING_V, "keep")

        # time the read of 1 from the farthest word
        swing_supply, time, output, bitline, wordline, _, drawn = read_part(
            folder / "column_swing.txt", swing_bits, "swing")
        if abs(swing_supply - supply) > 1e-6 * supply:
            raise DataError(f"the parts ran at {supply:g} V and {swing_supply:g} V")
        swing_ns, access_ns = swing(time, output, bitline, wordline, supply)
        read = forced(time, bitline, drawn, READ_S, supply, "swing")
        pushed, ratio, share = keeper(leak, held, read)

        # watch Q after a read of 1 with RBL floating
        hold_supply, time, output, bitline, wordline, precharge, _ = read_part(
            folder / "column_hold.txt", swing_bits, "hold", settled=True)
        if abs(hold_supply - supply) > 1e-6 * supply:
            raise DataError(f"the parts ran at {supply:g} V and {hold_supply:g} V")
        held_for, left, output_left = hold(time, output, bitline, wordline, precharge, supply)
    except (DataError, ValueError) as error:
        print(f"column: {error}", file=sys.stderr)
        return 1

    print(f"column: supply {supply:g} V, Q peaks at {peak:.4f} V in the 20 us window", file=sys.stderr)
    print(f"column: leak {leak:.4g} A at VDD, keeper {pushed:.4g} A at 150 mV, read {read:.4g} A", file=sys.stderr)
    print(f"keep_ok = {keep_ok}")
    print(f"swing_ns = {swing_ns:.3f}")
    print(f"access_ns = {access_ns:.3f}")
    print(f"keeper_share = {share:.4g}")
    if ratio is None:
        print(f"column: the leak of {leak:.3g} A is below {LEAK_FLOOR_A:g} A, so no keeper_ratio is printed",
              file=sys.stderr)
    else:
        print(f"keeper_ratio = {ratio:.4g}")
    print(f"column: RBL at {left:.4f} V and Q at {output_left:.4f} V as RWL15 falls after the read of 1",
          file=sys.stderr)
    if held_for is None:
        print(f"column: Q of the read of 1 holds above VDD/2 through the {HOLD_WINDOW_S * 1e6:g} us window, "
              "so no hold1_us is printed", file=sys.stderr)
        print(f"hold1_floor_us = {HOLD_WINDOW_S * 1e6:g}")
    else:
        print(f"hold1_us = {held_for * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
