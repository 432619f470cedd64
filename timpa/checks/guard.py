import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from timpa import tech
from timpa.cell import NAME

# most ring length between two contacts, um
STRETCH = 2.0
TAPS = {"p": "NMOS or resistors in substrate", "n": "PMOS or resistors in NWell"}
LIST_KEYS = {"layout", "cell"}
CELL_KEYS = {"name", "tap"}
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "SalBlock")


class InputError(Exception):
    pass


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def load(path):
    """The layout path pattern and the (name, tap) pairs of a guarded-cell list."""
    try:
        listing = tomllib.loads(Path(path).read_bytes().decode())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None

    unknown = sorted(set(listing) - LIST_KEYS)
    if unknown:
        raise InputError(f"{path}: unknown key {', '.join(unknown)}")
    pattern = pattern_of(listing.get("layout"), path)
    entries = listing.get("cell")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise InputError(f"{path}: the cells must be given as one or more [[cell]] tables")

    cells = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: cell {number}"
        unknown = sorted(set(entry) - CELL_KEYS)
        if unknown:
            raise InputError(f"{where}: unknown key {', '.join(unknown)}")
        name, tap = entry.get("name"), entry.get("tap")
        if not isinstance(name, str) or not NAME.match(name):
            raise InputError(f"{where}: name {name!r} is not a cell name")
        if tap not in TAPS:
            raise InputError(f"{where} ({name}): tap {tap!r} is not 'p' (substrate) or 'n' (NWell)")
        if name in [cell for cell, _ in cells]:
            raise InputError(f"{where}: {name} is listed twice")
        cells.append((name, tap))
    return pattern, cells


def pattern_of(pattern, source):
    if not isinstance(pattern, str) or "{cell}" not in pattern:
        raise InputError(f"{source}: layout {pattern!r} is not a path pattern with {{cell}}")
    return pattern


def read(path, name):
    """The layout read from a GDS file, and its top cell of that name."""
    if not Path(path).is_file():
        raise InputError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path} cannot be read ({error})") from None
    tops = [cell for cell in layout.top_cells() if cell.name == name]
    if not tops:
        raise InputError(f"{path} has no top cell {name}")
    return layout, tops[0]


def flattened(layout, top):
    # a region drawn from a shape iterator reads the layout lazily, so the layout must outlive it
    return {layer: db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))) for layer in LAYERS}


def contacted(ring, hole, regions, reach):
    """Whether contacts on the ring and under Metal1, each grown by reach, cut the ring across all the way round.

    Where two neighbouring contacts are more than 2 * reach apart, the uncovered
    ring joins its inner edge to its outer edge.
    """
    band = db.Region(ring)
    contacts = regions["Cont"].inside(band).inside(regions["Metal1"])
    uncovered = band - contacts.sized(reach)
    inner = db.Region(hole).edges()
    outer = db.Region(db.Polygon(list(ring.each_point_hull()))).edges()
    return uncovered.interacting(inner).interacting(outer).is_empty()


def problems(layout, top, tap):
    regions = flattened(layout, top)
    activ, well, implant = regions["Activ"], regions["NWell"], regions["pSD"]
    gates = regions["GatPoly"] & activ
    resistors = (regions["GatPoly"] & regions["SalBlock"]) - activ
    devices = gates + resistors
    if devices.is_empty():
        return ["has no devices (GatPoly over Activ, or under SalBlock) to guard"]

    # tap diffusion and the devices that it suits
    found = []
    if tap == "p":
        taps = (activ & implant) - well
        wrong = gates.overlapping(well + implant) + resistors.overlapping(well)
    else:
        taps = (activ & well) - implant
        wrong = gates.not_inside(well & implant) + resistors.not_inside(well)
    if not wrong.is_empty():
        found.append(f"{wrong.count()} of {devices.count()} devices are not {TAPS[tap]}, which the listed {tap} ring guards")

    # closed loops around every device
    rings = []
    for polygon in taps.merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if (devices - db.Region(hole)).is_empty():
                rings.append((polygon, hole))
    if not rings:
        if not taps.is_empty() and devices.bbox().inside(taps.bbox()):
            found.append(f"{tap} ring is open: its tap diffusion does not close around the devices")
        else:
            found.append(f"no {tap} ring around its devices")
        return found

    reach = round(STRETCH / 2 / layout.dbu)
    if not any(contacted(ring, hole, regions, reach) for ring, hole in rings):
        found.append(f"{tap} ring is uncontacted, with more than {STRETCH:g} um between contacts (Cont on the ring under Metal1)")
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m timpa.checks.guard",
        description="Check that every listed cell has a closed, contacted tap ring around its devices.",
    )
    parser.add_argument("list", help="guarded-cell list (TOML)")
    parser.add_argument("--layout", metavar="PATTERN", help="GDS path pattern with {cell}, in place of the list's own")
    options = parser.parse_args(arguments)

    try:
        pattern, cells = load(options.list)
        if options.layout is not None:
            pattern = pattern_of(options.layout, "--layout")
    except InputError as error:
        print(error)
        print("GUARD FAIL: the cell list cannot be used")
        return 1

    lines, failed = [], 0
    for name, tap in cells:
        try:
            layout, top = read(pattern.replace("{cell}", name), name)
            found = problems(layout, top, tap)
        except InputError as error:
            found = [str(error)]
        lines += [f"{name}: {line}" for line in found]
        failed += bool(found)

    for line in lines:
        print(line)
    if lines:
        print(f"GUARD FAIL: {counted(len(lines), 'problem')} in {failed} of {counted(len(cells), 'cell')}")
        return 1
    print(f"GUARD PASS: {counted(len(cells), 'cell')} checked")
    return 0


if __name__ == "__main__":
    sys.exit(main())
