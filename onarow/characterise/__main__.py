"""Device characterisation study"""

import argparse
import os
import sys
import time
from pathlib import Path

from onarow.characterise import decks, study, window
from onarow.characterise.decks import DeckError
from onarow.characterise.study import RunError
from onarow.measure.wrdata import DataError

READ_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"


def numbers(text):
    return tuple(float(item) for item in text.split(","))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep L of the studied nfets at every corner and choose the read-stack length.")
    parser.add_argument("--out", default="build/characterise", help="folder for the run folders and the result tables")
    parser.add_argument("--corners", help="comma-separated corner names (default: every corner of the specification)")
    parser.add_argument("--lengths", type=numbers, default=decks.LENGTHS, help="comma-separated lengths in um")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once")
    parser.add_argument("--publish", help="folder to which the two result tables are copied (doc for the study)")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        corner_list = decks.corners()
        if args.corners:
            wanted = args.corners.split(",")
            unknown = [name for name in wanted if name not in {corner.name for corner in corner_list}]
            if unknown:
                raise DeckError(f"unknown corner {', '.join(unknown)}")
            corner_list = [corner for corner in corner_list if corner.name in wanted]
        device_rows, stack_rows = study.study(args.out, corner_list, lengths=args.lengths, jobs=args.jobs)
    except (DeckError, RunError, DataError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1

    # result tables
    command = "python3 -m onarow.characterise " + " ".join(argv if argv is not None else sys.argv[1:])
    out = Path(args.out)
    targets = [out]
    if args.publish:
        targets.append(Path(args.publish))
    for folder in targets:
        study.write_csv(folder / study.DEVICE_TABLE, device_rows, study.DEVICE_COLUMNS, command.strip())
        study.write_csv(folder / study.STACK_TABLE, stack_rows, study.STACK_COLUMNS, command.strip())
        print(f"characterise: wrote {folder}/{study.DEVICE_TABLE} and {study.STACK_TABLE}")

    # agreement with .op
    found = study.disagreements(device_rows)
    failures = [message for key, message in found if key not in study.KNOWN_MISSES]
    for key, message in found:
        label = "known miss" if key in study.KNOWN_MISSES else "disagrees with .op"
        print(f"characterise: {label}: {message}")
    apart = len({key for key, _ in found})
    print(f"characterise: {len(device_rows) - apart} of {len(device_rows)} lengths agree with .op "
          f"within {study.VT_TOLERANCE_MV:g} mV and {study.RON_TOLERANCE:.0%}")

    # leakage window and read-stack length
    names = [corner.name for corner in corner_list]
    try:
        for supply in decks.STACK_SUPPLIES:
            for entry in window.worst_corners(stack_rows, READ_DEVICE, supply):
                worst = entry["ratio"]
                print(f"characterise: {READ_DEVICE} L = {entry['length_um']:g} um at {supply:g} V: "
                      f"least ratio {worst['ratio']:.4g} at {worst['corner']}, "
                      f"least read current {entry['read']['read_ua']:.3g} uA at {entry['read']['corner']}")
        chosen = window.choose_length(stack_rows, READ_DEVICE, decks.VDD, names)
        weakest, strongest, bound = window.cross_corner_bound(stack_rows, READ_DEVICE, chosen["length_um"])
    except DataError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: read-stack length {chosen['length_um']:g} um, least ratio "
          f"{chosen['ratio']['ratio']:.4g} at {chosen['ratio']['corner']}")
    print(f"characterise: least read current of any corner ({weakest['read_ua']:.3g} uA at {weakest['corner']}, "
          f"{weakest['vdd']:g} V) over 15 times the greatest leak ({strongest['leak_pa']:.4g} pA at "
          f"{strongest['corner']}, {strongest['vdd']:g} V): {bound:.4g}")
    print(f"characterise: {time.monotonic() - started:.0f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
