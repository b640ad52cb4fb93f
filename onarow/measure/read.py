"""Array read swing, access and read-0 margin"""

import sys
from pathlib import Path

import numpy as np

from onarow.measure.column import crossing
from onarow.measure.smoke import bit_of, listing
from onarow.measure.wrdata import DataError, header, read_block, run_folder, supply_of

WORDS = BITS = 16
WORD = 15
TIMED = 15

# Bits 2k+1 and 2k+2 share a pair of neighbouring RBLs, so the read word holds a 1 beside a 0 in both orders
PAIRS = tuple((2 * index + 1, 2 * index + 2) for index in range(7))
READ_WORD = (1 << TIMED) | sum(1 << (low if index % 2 == 0 else high) for index, (low, high) in enumerate(PAIRS))

LEAD_NS = ("2n", "40n")
# The switching point is found by a coarse sweep of the read inverter's input, then a fine one around it
COARSE_V = 0.05
FINE_V = (0.03, 0.002)
SWEEP_TABLE = "read_inverter.txt"
TABLE = "read.txt"
STATE_TABLE = "read_state.txt"

COLUMNS = ("time", f"v(re{WORD})", "v(pre_n)", "v(xdut.pre_nb)", f"v(xdut.rwl{WORD})",
           *(f"v(xdut.rbl{bit})" for bit in range(BITS)), *(f"v(q{bit})" for bit in range(BITS)), "v(vdd)")
STATE_COLUMNS = ("time", *(f"v(xdut.x{word}_{bit}.{node})" for node in ("s", "sb")
                           for word in range(WORDS) for bit in range(BITS)))
SWEEP_COLUMNS = ("v-sweep", "v(vout)", "v(vdd)")
# The extracted array is flat, so signoff writes its stored nodes as xdut.x0_0_s and so on
EXTRACTED_STATE_COLUMNS = tuple(name.replace(".s)", "_s)").replace(".sb)", "_sb)") for name in STATE_COLUMNS)
FIRST_RBL = COLUMNS.index("v(xdut.rbl0)")
FIRST_Q = COLUMNS.index("v(q0)")

# A node within this share of the supply from its rail counts as on it
STATE_SHARE = 0.1
SWING_V = 0.15
# RWL's rise time is taken between these shares of the supply
RISE_SHARES = (0.1, 0.9)


def stored_word(word):
    """The word read holds READ_WORD. Every other word holds its complement, so that a bit that reads 1 has
    no leak to help its swing and a bit that reads 0 carries the most leak."""
    full = (1 << BITS) - 1
    return READ_WORD if word == WORD else full ^ READ_WORD


def read_table(path, choices):
    block = read_block(path, header(path, choices))
    if np.any(np.diff(block[:, 0]) <= 0):
        raise DataError(f"{path}: the first column does not rise")
    return block


def switching_point(path):
    """Return (supply, the input of the read inverter at which its output equals its input) from the sweep."""
    block = read_table(path, (SWEEP_COLUMNS,))
    supply = supply_of(block, 2)
    vin, vout = block[:, 0], block[:, 1]
    distance = vout - vin
    found = np.nonzero(np.diff(np.sign(distance)) != 0)[0]
    if found.size != 1 or not distance[found[0]] > 0:
        raise DataError(f"{path}: the output does not cross its input exactly once, from above, in the sweep")
    index = found[0]
    share = distance[index] / (distance[index] - distance[index + 1])
    return supply, float(vin[index] + share * (vin[index + 1] - vin[index]))


def first_crossing(time, values, level, after, rising, name):
    found = crossing(time, values, level, after, rising)
    if found is None:
        raise DataError(f"{name} never {'rises' if rising else 'falls'} through {level:.4f} V after {after * 1e9:g} ns")
    return found


def cells_off(time, stored, supply):
    """Stored nodes that leave the rail of their bit at any sample of the run."""
    wrong = []
    for index, name in enumerate(STATE_COLUMNS[1:]):
        node = name.removeprefix("v(xdut.x").removesuffix(")")
        cell, kind = node.split(".")
        word, bit = map(int, cell.split("_"))
        rail = supply * (bit_of(stored_word(word), bit) ^ (kind == "sb"))
        values = stored[:, index]
        worst = float(values[np.argmax(np.abs(values - rail))])
        if abs(worst - rail) > STATE_SHARE * supply:
            wrong.append(f"X{word}_{bit}.{kind.upper()} at {worst:.4f} V")
    return wrong


def measure(folder):
    """Return the figures of one run, or raise DataError where none may be printed."""
    folder = Path(folder)
    swept, switch = switching_point(folder / SWEEP_TABLE)
    block = read_table(folder / TABLE, (COLUMNS,))
    supply = supply_of(block, COLUMNS.index("v(vdd)"))
    if abs(swept - supply) > 1e-6 * supply:
        raise DataError(f"the sweep runs at {swept:g} V and the read at {supply:g} V")
    time = block[:, 0]
    if time[0] > 0:
        raise DataError(f"{TABLE}: the run starts at {time[0]:g} s, not at 0")
    enable, precharge, buffered, wordline = (block[:, COLUMNS.index(name)] for name in COLUMNS[1:5])
    bitlines, outputs = block[:, FIRST_RBL:FIRST_RBL + BITS], block[:, FIRST_Q:FIRST_Q + BITS]

    # check every stored node over the whole run
    states = read_table(folder / STATE_TABLE, (STATE_COLUMNS, EXTRACTED_STATE_COLUMNS))
    if states[-1, 0] < time[-1] - 1e-12 or states[0, 0] > 0:
        raise DataError(f"{STATE_TABLE} does not span the run")
    wrong = cells_off(states[:, 0], states[:, 1:], supply)
    if wrong:
        raise DataError(f"{len(wrong)} stored nodes leave their rail: {listing(wrong)}")

    # find the read window at the pin
    half = supply / 2
    start = first_crossing(time, enable, half, 0.0, True, f"RE{WORD}")
    end = first_crossing(time, enable, half, start, False, f"RE{WORD}")
    lead = start - first_crossing(time, precharge, half, 0.0, True, "PRE_N")

    # the buffered PRE_N must be high from before RWL starts to rise to the end of the window
    low, high = (share * supply for share in RISE_SHARES)
    wordline_start = first_crossing(time, wordline, low, 0.0, True, f"RWL{WORD}")
    held = (time > wordline_start) & (time < end)
    level = min(float(np.interp(wordline_start, time, buffered)), np.min(buffered[held], initial=np.inf))
    if level < high:
        raise DataError(f"the buffered PRE_N falls to {level:.4f} V while RWL{WORD} is up, "
                        f"under {high:.4f} V, so the precharge fights the read")
    spare = wordline_start - first_crossing(time, buffered, high, 0.0, True, "the buffered PRE_N")
    wordline_half = first_crossing(time, wordline, half, 0.0, True, f"RWL{WORD}")
    rise = first_crossing(time, wordline, high, wordline_start, True, f"RWL{WORD}") - wordline_start

    # time the swing of the timed bit from RWL at VDD/2
    if np.interp(wordline_half, time, bitlines[:, TIMED]) <= supply - SWING_V:
        raise DataError(f"RBL{TIMED} is already {SWING_V * 1e3:g} mV down when RWL{WORD} crosses VDD/2")
    dropped = first_crossing(time, bitlines[:, TIMED], supply - SWING_V, wordline_half, False, f"RBL{TIMED}")

    # read the word: a 1 rises inside the window and stays, a 0 stays low
    rises, faults = [], []
    inside = (time >= start) & (time <= end)
    for bit in range(BITS):
        output = outputs[:, bit]
        if bit_of(READ_WORD, bit):
            risen = crossing(time, output, half, start, True)
            later = (time > risen) & (time <= end) if risen is not None else None
            if risen is None or risen > end or np.min(output[later], initial=np.inf) < half \
                    or np.interp(end, time, output) < half:
                faults.append(f"Q{bit} does not rise through VDD/2 inside the read window and stay high")
            else:
                rises.append(risen)
        elif np.interp(start, time, output) >= half or np.max(output[inside], initial=-np.inf) >= half:
            faults.append(f"Q{bit} reaches VDD/2 where the word holds 0")

    # the least distance of a read-0 bitline from the switching point
    zeros = [bit for bit in range(BITS) if not bit_of(READ_WORD, bit)]
    lowest = {bit: min(float(np.interp(start, time, bitlines[:, bit])), float(np.interp(end, time, bitlines[:, bit])),
                       float(np.min(bitlines[inside, bit], initial=np.inf))) for bit in zeros}
    worst = min(zeros, key=lambda bit: (lowest[bit], bit))
    return {
        "supply": supply, "switch": switch, "lead": lead, "spare": spare, "rise": rise, "faults": faults,
        "swing": dropped - wordline_half, "access": max(rises) - start if not faults else None,
        "margin": lowest[worst] - switch, "worst": worst, "start": start, "end": end,
        "delay": wordline_half - start,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        figures = measure(run_folder(argv))
    except (DataError, ValueError) as error:
        print(f"read: {error}", file=sys.stderr)
        return 1

    print(f"read: supply {figures['supply']:g} V, every stored node on its rail for the whole run", file=sys.stderr)
    for fault in figures["faults"]:
        print(f"read: {fault}", file=sys.stderr)
    print(f"read_ok = {int(not figures['faults'])}")
    print(f"swing_ns = {figures['swing'] * 1e9:.4f}")
    if figures["access"] is not None:
        print(f"access_ns = {figures['access'] * 1e9:.4f}")
    else:
        print("read: no access_ns, because the word did not read back", file=sys.stderr)
    print(f"read0_margin_mv = {figures['margin'] * 1e3:.2f}")
    print(f"switch_mv = {figures['switch'] * 1e3:.2f}")
    print(f"rwl_rise_ns = {figures['rise'] * 1e9:.4f}")
    print(f"lead_ns = {figures['lead'] * 1e9:.3f}")
    print(f"pre_margin_ns = {figures['spare'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
