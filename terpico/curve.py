"""Prints a trimmed part's output from 0 to 70 C in both ranges, from the trim bench's curve."""
import argparse
import csv
import math
import sys
from pathlib import Path

from terpico.trim import RANGE_TARGETS_MV

COLUMNS = ["temperature_c", "vref_mv", "range1_vref_mv"]


class CurveError(Exception):
    pass


def read_curve(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != COLUMNS:
        raise CurveError(f"{path}: the header is not {','.join(COLUMNS)}")
    curve = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise CurveError(f"{path}, line {number}: {len(row)} fields, not {len(COLUMNS)}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise CurveError(f"{path}, line {number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise CurveError(f"{path}, line {number}: a field is not finite")
        curve.append(values)
    if not curve:
        raise CurveError(f"{path}: no temperature points")
    return curve


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print vref from 0 to 70 C in both ranges from a trim run.")
    parser.add_argument("run", help="folder of a trim run (signoff sim ... --out FOLDER)")
    arguments = parser.parse_args(argv)
    paths = sorted(Path(arguments.run).rglob("vref_curve.csv"))
    if len(paths) != 1:
        print(f"{arguments.run} holds {len(paths)} vref_curve.csv files, not one", file=sys.stderr)
        return 1
    try:
        curve = read_curve(paths[0])
    except (OSError, CurveError) as failure:
        print(failure, file=sys.stderr)
        return 1

    targets = RANGE_TARGETS_MV
    print(f"vref of the trimmed part ({paths[0].parent})")
    print(f"{'T (C)':>6} {'range 0 (mV)':>13} {'error':>7} {'range 1 (mV)':>13} {'error':>7}")
    for celsius, range0, range1 in curve:
        print(f"{celsius:6.0f} {range0:13.3f} {range0 - targets[0]:7.3f} {range1:13.3f} {range1 - targets[1]:7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
