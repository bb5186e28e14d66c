"""Figures from the records that the converter and T/H benches write in their run folder.

Used as the benches' post step: python3 -m hagstone.post ramp|sndr|sfdr
"""

import os
import sys
from pathlib import Path

from .linearity import backsteps, codes_seen
from .records import RecordError, read_codes, read_column
from .spectrum import sfdr_db, sndr_db

POINTS = 128
CYCLES = 61


def run(kind, folder):
    folder = Path(folder)
    if kind == "ramp":
        codes = read_codes(folder / "codes.txt")
        return {"codes_seen": codes_seen(codes), "backsteps": backsteps(codes)}
    if kind == "sndr":
        codes = read_codes(folder / "codes.txt", POINTS)
        return {"sndr_db": sndr_db(codes, CYCLES)}
    if kind == "sfdr":
        samples = read_column(folder / "samples.txt", POINTS)
        return {"sfdr_db": sfdr_db(samples, CYCLES)}
    raise RecordError(f"unknown record kind {kind!r}")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: python3 -m hagstone.post ramp|sndr|sfdr [folder]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = run(argv[1], folder)
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
