#!/usr/bin/env python3
"""Compare the drawn isolated wells of GDS files with the isolbox instances of a SPICE level."""
import argparse
import re
import sys

NWELL = (31, 0)
NBULAY = (32, 0)
TOLERANCE = 0.01
RING = 1.05e-6  # the n-well ring width that the kit's isolbox defaults assume
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
PARAMETER = re.compile(r"(\w+)=(\S+)")


class WellError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnum])?", text.lower())
    if not match:
        raise WellError(f"unreadable number {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def spice_lines(text):
    """Lines with their continuations joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise WellError("continuation with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_areas(text):
    """(footprint, p-well) areas in m2 of every isolbox instance, by the kit's formulas."""
    wells = []
    for line in spice_lines(text):
        if not line.lower().startswith("x"):
            continue
        words = [word for word in line.split() if "=" not in word]
        if words[-1].lower() != "isolbox":
            continue
        name = words[0]
        if len(words) != 5:
            raise WellError(f"{name}: an isolbox has three nodes")
        values = {key.lower(): number(value) for key, value in PARAMETER.findall(line)}
        if "w" not in values or "l" not in values:
            raise WellError(f"{name}: no w or l")
        if values.get("mf", 1.0) != 1.0 or values.get("m", 1.0) != 1.0:
            raise WellError(f"{name}: copies are not compared, write one instance a well")
        width, length = values["w"], values["l"]
        footprint = values.get("ab", width * length)
        pwell = values.get("aw", (width - 2 * RING) * (length - 2 * RING))
        if min(width, length, footprint, pwell) <= 0:
            raise WellError(f"{name}: size not positive")
        wells.append((name, footprint, pwell))
    return wells


def drawn_areas(path, cell=None):
    """(footprint, p-well, place) of every deep n-well drawn in the GDS, areas in m2.

    The footprint is the deep n-well with its n-well ring, holes filled, and the
    isolated p-well is the deep n-well outside the n-well. The place names the
    file and the centre of the footprint in um.
    """
    try:
        import klayout.db as db
    except ImportError as error:
        raise WellError(f"no klayout module: {error}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise WellError(f"{path}: {error}")
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise WellError(f"{path}: {len(tops)} top cells, name one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise WellError(f"{path}: no cell {cell}")
    nwell = db.Region(top.begin_shapes_rec(layout.find_layer(*NWELL))) if layout.find_layer(*NWELL) is not None \
        else db.Region()
    index = layout.find_layer(*NBULAY)
    deep = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    isolated = deep - nwell
    unit = (layout.dbu * 1e-6) ** 2
    wells = []
    for piece in (nwell + deep).merged().each():
        outline = db.Polygon(list(piece.each_point_hull()))
        if not deep.interacting(db.Region(outline)).count():
            continue
        inside = isolated & db.Region(outline)
        centre = outline.bbox().center()
        place = f"{path} at ({centre.x * layout.dbu:.2f}, {centre.y * layout.dbu:.2f}) um"
        wells.append((outline.area() * unit, inside.area() * unit, place))
    return wells


def near(area, model):
    return abs(model - area) <= TOLERANCE * area


def compare(drawn, instances):
    """Problems found, pairing wells and instances in order of footprint.

    When the counts differ, every drawn well that no instance matches in both
    areas is named by its place, and every instance that no well matches by
    its name.
    """
    problems = []
    if len(drawn) != len(instances):
        problems.append(f"{len(drawn)} drawn wells, {len(instances)} isolbox instances")
        left = list(instances)
        for footprint, pwell, place in sorted(drawn):
            match = next((item for item in left if near(footprint, item[1]) and near(pwell, item[2])), None)
            if match is None:
                problems.append(f"well {place}: no isolbox instance")
            else:
                left.remove(match)
        for name, _, _ in left:
            problems.append(f"{name}: no drawn well")
        return problems
    for (footprint, pwell, _), (name, ab, aw) in zip(sorted(drawn), sorted(instances, key=lambda item: item[1:])):
        for what, area, model in (("footprint", footprint, ab), ("p-well", pwell, aw)):
            if not near(area, model):
                problems.append(f"{name}: {what} {model * 1e12:.2f} um2 against {area * 1e12:.2f} um2 drawn")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", help="every drawn cell that the SPICE level joins")
    parser.add_argument("--spice", required=True, help="the SPICE level that holds the isolbox instances")
    parser.add_argument("--cell", help="top cell, when a GDS has several")
    args = parser.parse_args(argv)
    try:
        drawn = [well for path in args.gds for well in drawn_areas(path, args.cell)]
        with open(args.spice) as handle:
            instances = instance_areas(handle.read())
        if not drawn:
            raise WellError(f"{', '.join(args.gds)}: no deep n-well drawn")
    except (OSError, WellError) as error:
        print(f"well_areas: {error}", file=sys.stderr)
        return 1
    problems = compare(drawn, instances)
    for footprint, pwell, place in sorted(drawn):
        print(f"drawn well: footprint {footprint * 1e12:.2f} um2, p-well {pwell * 1e12:.2f} um2, {place}")
    for problem in problems:
        print(f"well_areas: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"well areas match: {len(drawn)} well(s) within {TOLERANCE:.0%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
