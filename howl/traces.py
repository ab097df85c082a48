"""Compare two model traces written by different simulators."""
import argparse
import sys
from pathlib import Path

from howl.measure import MeasurementError

# Icarus and Verilator agree on every real to a few ulp, but a value that falls on a rounding
# boundary of the printed digits can print one last digit apart.
RELATIVE = 1e-6
ABSOLUTE = 1e-21


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError("missing %s" % path)
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError("%s is empty" % path)
    return lines[0].split(), [line.split() for line in lines[1:]]


def differences(first, second):
    """Lines where two traces differ: integer fields exactly, real fields beyond RELATIVE."""
    header, rows = read(first)
    other_header, other_rows = read(second)
    if header != other_header:
        raise MeasurementError("the traces have different columns")
    if len(rows) != len(other_rows):
        raise MeasurementError("the traces have %d and %d lines" % (len(rows), len(other_rows)))
    found = []
    for number, (row, other) in enumerate(zip(rows, other_rows), 2):
        if len(row) != len(header) or len(other) != len(header):
            raise MeasurementError("line %d does not hold %d fields" % (number, len(header)))
        for name, text, other_text in zip(header, row, other):
            if text == other_text:
                continue
            try:
                value, other_value = float(text), float(other_text)
            except ValueError:
                raise MeasurementError("line %d: %s is not a number" % (number, name))
            real = any(mark in text + other_text for mark in ".eE")
            if not real or abs(value - other_value) > RELATIVE * max(abs(value), abs(other_value)) + ABSOLUTE:
                found.append("line %d: %s %s against %s" % (number, name, text, other_text))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first")
    parser.add_argument("second")
    options = parser.parse_args(argv)
    try:
        found = differences(options.first, options.second)
    except MeasurementError as error:
        sys.exit("traces: %s" % error)
    if found:
        sys.exit("traces differ:\n" + "\n".join(found[:20]))
    print("traces agree")


if __name__ == "__main__":
    main()
