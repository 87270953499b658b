#!/usr/bin/env python3
"""Join the tables of the benches that make typical runs, naming the level of every figure."""
import argparse
import re
import sys
from pathlib import Path

STATUS = re.compile(r"^(met|missed|not measured)(?: on the schematic)?( \(stretch\))?$")
SHOWN = {"met": "met", "missed": "MISSED", "not measured": "NOT MEASURED"}
EXTRACTED_TITLE = re.compile(r"^\*.*\bextracted\b", re.IGNORECASE)


class TableError(Exception):
    pass


def netlist_levels(run):
    """Cells of one signoff sim run folder, split into those from an extraction and those from a schematic."""
    folder = Path(run) / "netlists"
    if not folder.is_dir():
        raise TableError(f"{run}: no netlists folder")
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name[: -len(".schematic.spice")])
            continue
        lines = path.read_text().splitlines()
        if not lines or not EXTRACTED_TITLE.match(lines[0]):
            raise TableError(f"{path}: a cell netlist that names neither an extraction nor a schematic")
        extracted.append(path.stem)
    if not extracted and not schematic:
        raise TableError(f"{run}: no cell netlists")
    return extracted, schematic


def level_text(extracted, schematic):
    if extracted:
        return f"{', '.join(extracted)} extracted"
    return "schematic"


def bench_rows(run):
    """Rows of one bench's table with its status rewritten to name its level, and the level itself."""
    table = Path(run) / "spec" / "table.md"
    if not table.is_file():
        raise TableError(f"{run}: no table")
    lines = table.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("| Row |") or not lines[1].startswith("|---"):
        raise TableError(f"{table}: not a sign-off table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[-1] != "Status":
        raise TableError(f"{table}: last column is not Status")
    extracted, schematic = netlist_levels(run)
    level = level_text(extracted, schematic)
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{table}: row with {len(cells)} cells: {line}")
        match = STATUS.match(cells[-1])
        if not match:
            raise TableError(f"{table}: unknown status '{cells[-1]}'")
        state, stretch = match.group(1), match.group(2) or ""
        cells[-1] = f"{SHOWN[state]}, {level}{stretch}"
        rows.append((state, cells))
    return lines[:2], rows, (extracted, schematic)


def bench_values(run, level):
    """Lines of one bench's values.csv with the netlist column naming its level."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{run}: no values.csv")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split(",")[-1] != "netlist":
        raise TableError(f"{path}: last column is not netlist")
    width = len(lines[0].split(","))
    rows = []
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != width:
            raise TableError(f"{path}: row with {len(cells)} columns: {line}")
        rows.append(",".join(cells[:-1] + [level]))
    return lines[0], rows


def join(folder, benches):
    """The joined table's lines, the count of rows in each state, and the levels met."""
    head, joined, counts, levels = None, [], {state: 0 for state in SHOWN}, set()
    values_head, values = None, []
    for bench in benches:
        run = Path(folder) / bench
        bench_head, rows, (extracted, schematic) = bench_rows(run)
        csv_head, csv_rows = bench_values(run, level_text(extracted, schematic))
        if head is None:
            head, values_head = bench_head, csv_head
        elif bench_head[0] != head[0] or csv_head != values_head:
            raise TableError(f"{bench}: columns differ from the first bench's")
        levels.add((tuple(extracted), tuple(schematic)))
        for state, cells in rows:
            counts[state] += 1
            joined.append("| " + " | ".join(cells) + " |")
        values += csv_rows
    if head is None:
        raise TableError("no benches")
    return head + joined, [values_head] + values, counts, levels


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)
    try:
        lines, values, counts, levels = join(args.folder, args.benches)
    except (TableError, OSError) as error:
        print(f"typical: {error}", file=sys.stderr)
        return 1
    (Path(args.folder) / "table.md").write_text("\n".join(lines) + "\n")
    (Path(args.folder) / "values.csv").write_text("\n".join(values) + "\n")
    print("\n".join(lines))
    print()
    for extracted, schematic in sorted(levels):
        print(f"level: {', '.join(extracted) or 'no cell'} from the extraction, "
              f"{', '.join(schematic) or 'no cell'} from the schematic")
    print(f"typical: {counts['met']} rows met, {counts['missed']} missed (signoff/pending lists the open ones), "
          f"{counts['not measured']} with no value")
    return 1 if counts["not measured"] else 0


if __name__ == "__main__":
    sys.exit(main())
