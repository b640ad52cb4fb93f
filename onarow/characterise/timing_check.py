"""Second runs of the committed write timing"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from onarow import timing
from onarow.characterise import write_timing
from onarow.characterise.write_timing import SearchError
from onarow.measure.wrdata import DataError

# Each figure is tried again a little above and well below itself. A figure off by a factor of 2 either way
# fails one of the two.
ABOVE = 1.2
BELOW = 0.5


def trials(entry):
    """(name, search, value, expected pass) of the second runs of one table row."""
    for name in ("t_pulse_ns", "t_hold_ns"):
        if getattr(entry, name) <= 2 * entry.resolution_ns:
            raise SearchError(f"{name} is within two steps of 0, so half of it says nothing; check another corner")
    return [
        ("pulse_above", "pulse", ABOVE * entry.t_pulse_ns, True),
        ("pulse_below", "pulse", BELOW * entry.t_pulse_ns, False),
        ("hold_above", "hold", ABOVE * entry.t_hold_ns, True),
        ("hold_below", "hold", BELOW * entry.t_hold_ns, False),
        ("setup_at", "setup", entry.t_setup_ns, True),
    ]


def main(argv=None):
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    jobs = int(os.environ.get("TIMING_CHECK_JOBS", "2"))
    try:
        flat = write_timing.netlist_is_flat(netlist)
        entry = timing.entry(corner, vdd)
        planned = trials(entry)

        # run each trial in its own folder, two at a time
        def run(item):
            name, search, value, _ = item
            where = folder / name
            where.mkdir(exist_ok=True)
            return write_timing.run_trial(where, 1, search, value, vdd, header, netlist, flat)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(run, planned))
    except (SearchError, DataError, timing.TableError, KeyError, ValueError, OSError) as error:
        print(f"timing_check: {error}", file=sys.stderr)
        return 1

    print(f"timing_check: {corner} at {vdd:g} V against the row of {entry.run}", file=sys.stderr)
    for (name, search, value, expected), (passed, direct) in zip(planned, results):
        print(f"timing_check: {search} at {value:.4f} ns {'passes' if passed else 'fails'}"
              f"{'' if passed == expected else ' against the table'}", file=sys.stderr)
        print(f"{name}_ok = {int(passed == expected)}")
        if direct is not None:
            print(f"setup_direct_ns = {direct:.4f}")
    print(f"table_setup_ns = {entry.t_setup_ns:.4f}")
    print(f"table_resolution_ns = {entry.resolution_ns:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
