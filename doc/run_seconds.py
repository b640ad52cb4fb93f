"""Seconds of each bench run of a signoff run"""

import sys
from pathlib import Path

RUNS = Path("build/signoff/onarow/spec")


def seconds(folder):
    """From the time signoff wrote the deck (or a command bench's header) to the last file that the run wrote."""
    deck = folder / "run.sp"
    if not deck.is_file():
        deck = folder / "header.spice"
    if not deck.is_file():
        raise FileNotFoundError(f"{folder} holds neither run.sp nor header.spice")
    last = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return last - deck.stat().st_mtime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 doc/run_seconds.py BENCH... (for example leak read)", file=sys.stderr)
        return 2
    print("| Bench | Run | Seconds |\n|---|---|---|")
    for bench in argv:
        folders = sorted(path for path in (RUNS / bench).glob("*") if path.is_dir())
        if not folders:
            print(f"run_seconds: no run of {bench} under {RUNS}; run signoff first", file=sys.stderr)
            return 1
        for folder in folders:
            print(f"| {bench} | {folder.name} | {seconds(folder):.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
