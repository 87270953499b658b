#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path


class RecordError(ValueError):
    pass


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value) with the value a float."""
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise RecordError(f"{path}: no row, where and value columns")
    values = []
    for line in table:
        try:
            values.append((line["row"], line["where"], float(line["value"])))
        except (TypeError, ValueError):
            raise RecordError(f"{path}: value {line['value']!r} of {line['row']} is not a number") from None
    return values


def pivot(values):
    """Markdown table with a column for each corner and a line for each row and its other conditions.

    A where of "slow_hot l_return=1p" puts the value under slow_hot, on the
    line of its row with l_return=1p. Lines and columns keep their first use.
    """
    lines, corners, cells = [], [], {}
    for row, where, value in values:
        corner, _, conditions = where.partition(" ")
        line = f"{row} {conditions}".strip()
        lines += [line] if line not in lines else []
        corners += [corner] if corner not in corners else []
        cells[line, corner] = value
    table = ["| Row | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for line in lines:
        figures = (f"{cells[line, corner]:.4g}" if (line, corner) in cells else "" for corner in corners)
        table.append(f"| {line} | " + " | ".join(figures) + " |")
    return "\n".join(table)


def main(argv=None):
    parser = argparse.ArgumentParser(description="One column a corner and one line a row and condition, from values.csv")
    parser.add_argument("values", type=Path)
    args = parser.parse_args(argv)
    try:
        print(pivot(read_values(args.values)))
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
