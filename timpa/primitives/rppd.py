import re

from timpa.cell import Cell, ParameterError, um
from timpa.primitives.draw import contact_row, spread
from timpa.primitives.finger import CONT, VIA, count, length
from timpa.primitives.guard import guard_ring
from timpa.tech import rule

SECTION = re.compile(r"^[A-Z]+$")
# the contact row lies exactly Rppd.c from the body, and the poly ends Cnt.d past it
HEAD = rule("Rppd.c") + CONT + rule("Cnt.d")
# every unit end that carries current has the same Via1 and Via2 stack up to a Metal3 pad
PAD_LOW = rule("Rppd.c") - rule("V1.c1") - (VIA - CONT) // 2
PAD_HIGH = PAD_LOW + 400


def sections_of(pattern):
    """The sections of a pattern in order of first appearance, each with its unit places.

    Every section must have its centroid at the middle of the row, so that a
    linear gradient along the row moves every section alike.
    """
    if not isinstance(pattern, str) or not SECTION.match(pattern):
        raise ParameterError("pattern", f"{pattern!r} names no section; give one capital letter for each unit, such as 'ABBA'")
    places = {}
    for place, section in enumerate(pattern):
        places.setdefault(section, []).append(place)
    middle = (len(pattern) - 1) / 2
    for section, found in places.items():
        if abs(sum(found) / len(found) - middle) > 1e-9:
            raise ParameterError("pattern", f"section {section} of '{pattern}' is not centred: its units lie at "
                                            f"{', '.join(map(str, found))}, the middle at {middle:g}")
    return places


def chains(places):
    """The series joins of every section: (section, side, first place, second place).

    A section's units are joined in row order, alternately at the top and the
    bottom, so its ports are the bottom end of its first unit and the free end
    of its last one.
    """
    joins = []
    for section, found in places.items():
        for index, (first, second) in enumerate(zip(found, found[1:])):
            joins.append((section, "top" if index % 2 == 0 else "bottom", first, second))
    return joins


def tracks(joins, pattern):
    """The Metal3 track of each join, 0 for neighbours joined between their pads.

    A join that passes over other units runs on a track outside every join that
    it spans on its side. Joins that overlap without one spanning the other
    would cross, and are refused.
    """
    depth = {}
    for join in sorted(joins, key=lambda join: join[3] - join[2]):
        _, side, first, second = join
        inside = [depth[other] for other in depth if other[1] == side and first <= other[2] and other[3] <= second]
        for other in depth:
            if other[1] == side and (first < other[2] < second < other[3] or other[2] < first < other[3] < second):
                raise ParameterError("pattern", f"'{pattern}' joins sections {join[0]} and {other[0]} across each "
                                                f"other at the {side}")
        depth[join] = 0 if second == first + 1 else 1 + max(inside, default=0)
    return depth


def rppd_array(name, w, l, pattern, dummies=1, space=0.4):
    """Straight rppd units of width w and body length l (um) side by side, in a p guard ring.

    pattern gives the section of each unit, such as "ABBBBA". The units of a
    section are joined in series, and it has ports P and M with its letter,
    at its first and last unit. dummies units at each end of the row are tied
    to the ring, B. space (um) lies between the poly of neighbouring units.

    Every end of a section's units, joined or a port, has the same contact,
    Via1, Via2 and Metal3 pad, so the wiring adds the same resistance to each
    unit and the section ratios stay those of the unit counts.
    """
    width = length("w", w)
    body = length("l", l)
    gap = length("space", space)
    dummies = count("dummies", dummies, 1)
    if width < rule("Rppd.a"):
        raise ParameterError("w", f"{w} um is under the rppd minimum of {rule('Rppd.a') / 1000:g} um (Rppd.a)")
    if body < rule("Rppd.e"):
        raise ParameterError("l", f"{l} um is under the rppd minimum of {rule('Rppd.e') / 1000:g} um (Rppd.e)")
    least_gap = max(rule("Gat.b"), rule("M1.e"), rule("M3.e"))
    if gap < least_gap:
        raise ParameterError("space", f"{space} um is under the {least_gap / 1000:g} um that the unit pads need (M1.e, M3.e)")
    places = sections_of(pattern)
    joins = chains(places)
    depth = tracks(joins, pattern)

    ports = [port for section in places for port in (f"P{section}", f"M{section}")] + ["B"]
    core = Cell(f"{name}_core", ports)
    pitch = width + gap
    units = len(pattern) + 2 * dummies
    right = (units - 1) * pitch + width

    def left(unit):
        return unit * pitch

    def unit_of(place):
        return place + dummies

    # bodies, heads and their layers
    for unit in range(units):
        core.box("GatPoly", left(unit), -HEAD, left(unit) + width, body + HEAD)
        for low in (-HEAD + rule("Cnt.d"), body + rule("Rppd.c")):
            contact_row(core, left(unit) + rule("Cnt.d"), low, left(unit) + width - rule("Cnt.d"), low + CONT)
    core.box("SalBlock", -rule("Sal.c"), 0, right + rule("Sal.c"), body)
    for layer, enclosure in (("pSD", rule("Rppd.b")), ("EXTBlock", rule("Rppd.d"))):
        core.box(layer, -enclosure, -HEAD - enclosure, right + enclosure, body + HEAD + enclosure)

    # an end's pad, mirrored for the bottom
    def span(side, low, high):
        return (body + low, body + high) if side == "top" else (-high, -low)

    def pad(unit, side, layers):
        low, high = span(side, PAD_LOW, PAD_HIGH)
        boxes = {layer: core.box(layer, left(unit), low, left(unit) + width, high) for layer in layers}
        if "Metal2" in layers:
            cut_low, _ = span(side, rule("Rppd.c") - (VIA - CONT) // 2, rule("Rppd.c") - (VIA - CONT) // 2 + VIA)
            for x in spread(left(unit) + rule("V1.c"), left(unit) + width - rule("V1.c"), VIA, VIA + rule("V1.b")):
                for via in ("Via1", "Via2"):
                    core.box(via, x, cut_low, x + VIA, cut_low + VIA)
        return boxes

    # dummies: Metal1 pads joined along each end, tied to the ring once it is drawn
    dummy_ends = {}
    for end, members in (("left", range(dummies)), ("right", range(units - dummies, units))):
        for side in ("top", "bottom"):
            boxes = [pad(unit, side, ["Metal1"])["Metal1"] for unit in members]
            low, high = span(side, PAD_LOW, PAD_HIGH)
            joined = core.box("Metal1", min(box.left for box in boxes), low, max(box.right for box in boxes), high)
            dummy_ends[end, side] = joined

    # section ends: a pad on each, neighbours joined between their pads, others over a track
    stacked = ["Metal1", "Metal2", "Metal3"]
    pads = {}
    for section, found in places.items():
        for place in found:
            for side in ("top", "bottom"):
                pads[place, side] = pad(unit_of(place), side, stacked)["Metal3"]
    track_width = max(width, 500)
    track_space = max(rule("M3.e"), gap)
    for join in joins:
        section, side, first, second = join
        low, high = span(side, PAD_LOW, PAD_HIGH)
        if depth[join] == 0:
            core.box("Metal3", left(unit_of(first)), low, left(unit_of(second)) + width, high)
            continue
        near = PAD_HIGH + track_space + (depth[join] - 1) * (track_width + track_space)
        track_low, track_high = span(side, near, near + track_width)
        core.box("Metal3", left(unit_of(first)), track_low, left(unit_of(second)) + width, track_high)
        for place in (first, second):
            stub_low, stub_high = span(side, PAD_LOW, near + track_width)
            core.box("Metal3", left(unit_of(place)), stub_low, left(unit_of(place)) + width, stub_high)

    # netlist: each section in series from P to M, dummies shorted to B
    sizes = dict(w=um(width), l=um(body))
    number = 0
    for section, found in places.items():
        nets = [f"P{section}"] + [f"{section}_{index}" for index in range(1, len(found))] + [f"M{section}"]
        for index in range(len(found)):
            number += 1
            core.subckt.device(f"R{number}", [nets[index], nets[index + 1], "B"], "rppd", **sizes)
        core.add_pin(f"P{section}", "signal", "Metal3", pads[found[0], "bottom"])
        last_side = "top" if len(found) % 2 else "bottom"
        core.add_pin(f"M{section}", "signal", "Metal3", pads[found[-1], last_side])
    for index in range(2 * dummies):
        core.subckt.device(f"RD{index + 1}", ["B", "B", "B"], "rppd", **sizes)
    core.add_pin("B", "bulk", "substrate", core.region("GatPoly").bbox())

    cell = guard_ring(core, "p", name=name)
    inner = cell.ring["inner"]
    for (end, side), box in dummy_ends.items():
        if end == "left":
            cell.box("Metal1", inner.left, box.bottom, box.left, box.top)
        else:
            cell.box("Metal1", box.right, box.bottom, inner.right, box.top)
    cell.rppd = dict(pattern=pattern, units={section: len(found) for section, found in places.items()},
                     w=width, l=body, dummies=dummies)
    return cell
