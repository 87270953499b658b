#!/usr/bin/env python3
"""Join the tables of the benches that make typical runs, naming the level of every figure."""
import argparse
import re
import sys
import tomllib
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
    """The joined table's lines, the count of rows in each state, the levels met and the rows with no value."""
    head, joined, counts, levels, missing = None, [], {state: 0 for state in SHOWN}, set(), []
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
            if state == "not measured":
                missing.append(cells[0])
            joined.append("| " + " | ".join(cells) + " |")
        values += csv_rows
    if head is None:
        raise TableError("no benches")
    return head + joined, [values_head] + values, counts, levels, missing


def pending_keys(path):
    """The keys of a pending list: the first word of each line that is not blank."""
    keys = set()
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words:
            keys.add(words[0])
    return keys


def spec_names(config):
    """Name of each [[spec]] row of a configuration and the files it includes, keyed by its about text."""
    names, files, seen = {}, [Path(config)], set()
    while files:
        path = files.pop()
        if path in seen:
            continue
        seen.add(path)
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        files += [Path(item) for item in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            if "about" in spec:
                names[spec["about"]] = spec["name"]
    return names


def unmeasured(missing, names, pending, prefix):
    """Rows with no value, by name, split into those pending and the others.

    missing holds the about text of each such row of the joined table. A row
    whose text names no [[spec]] of the configuration fails.
    """
    listed, others = [], []
    for about in missing:
        if about not in names:
            raise TableError(f"no [[spec]] row reads '{about}'")
        name = names[about]
        target = listed if prefix + name in pending else others
        if name not in target:
            target.append(name)
    return listed, others


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--pending", metavar="FILE",
                        help="the pending list: a row with no value that stands in it does not fail the command")
    parser.add_argument("--config", default="signoff/tr_switch.toml",
                        help="the configuration of the benches, whose [[spec]] rows name the table's rows")
    args = parser.parse_args(argv)
    try:
        lines, values, counts, levels, missing = join(args.folder, args.benches)
        pending = pending_keys(args.pending) if args.pending else set()
        listed, others = unmeasured(missing, spec_names(args.config) if missing else {}, pending,
                                    f"{Path(args.config).name.removesuffix('.toml')}:spec:")
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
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
    if listed:
        print(f"typical: no value, and pending: {', '.join(listed)}")
    if others:
        print(f"typical: no value, and not pending: {', '.join(others)}")
    return 1 if others else 0


if __name__ == "__main__":
    sys.exit(main())
