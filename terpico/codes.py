import argparse
import csv
import math
import sys

from terpico.trim import RANGES, TARGET_MV, TrimError, trim_from_table

HEADER = ["temperature_c", "range", "ctrl", "sel", "mv"]


class TableError(Exception):
    pass


def _number(text, name, line):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"line {line}: {name} {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"line {line}: {name} {text.strip()!r} is not finite")
    return value


def _integer(text, name, line):
    try:
        return int(text)
    except ValueError:
        raise TableError(f"line {line}: {name} {text.strip()!r} is not an integer") from None


def read_table(path):
    """Return the rows of a tester CSV as (temperature_C, range, ctrl, sel, mV)."""
    try:
        with open(path, newline="", encoding="utf-8-sig") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"cannot read: {error}") from None

    if not lines:
        raise TableError("file is empty")
    header = [field.strip().lower() for field in lines[0]]
    if header != HEADER:
        raise TableError(f"line 1: header must be {','.join(HEADER)}, found {','.join(lines[0])}")

    rows = []
    for line, fields in enumerate(lines[1:], start=2):
        if not fields or all(not field.strip() for field in fields):
            continue
        if len(fields) != len(HEADER):
            raise TableError(f"line {line}: {len(fields)} fields, expected {len(HEADER)}")
        rows.append((
            _number(fields[0], "temperature_c", line),
            _integer(fields[1], "range", line),
            _integer(fields[2], "ctrl", line),
            _integer(fields[3], "sel", line),
            _number(fields[4], "mv", line),
        ))
    if not rows:
        raise TableError("no readings after the header")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m terpico.codes",
        description="Choose the CTRL and SEL codes from a tester CSV (temperature_c,range,ctrl,sel,mv).",
    )
    parser.add_argument("--csv", required=True, help="tester readings, one row a reading")
    parser.add_argument("--target-mv", type=float, default=TARGET_MV, help="level target in mV")
    parser.add_argument("--range", type=int, choices=list(RANGES), dest="range_code",
                        help="range of the level step (default: the range whose level is the target)")
    arguments = parser.parse_args(argv)

    try:
        rows = read_table(arguments.csv)
        result = trim_from_table(rows, arguments.target_mv, arguments.range_code)
    except (TableError, TrimError) as error:
        print(f"terpico.codes: {arguments.csv}: {error}", file=sys.stderr)
        return 1

    print(f"range = {result.range_code}")
    print(f"ctrl_code = {result.ctrl}")
    print(f"sel_code = {result.sel}")
    print(f"residual_mv = {result.residual_mv:.3f}")
    print(f"tc_mv = {result.tc_mv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
