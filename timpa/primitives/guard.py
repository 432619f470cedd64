import klayout.db as db

from timpa.cell import Cell, ParameterError
from timpa.primitives.draw import contact_row, metal_space
from timpa.primitives.finger import length
from timpa.tech import rule

TAPS = ("p", "n")
RING_LEAST = rule("Cnt.a") + 2 * rule("Cnt.c")
RING_MOST = rule("Cnt.a") + 2 * rule("LU.d")
# Magic makes a node of every ring contact: around an 800-finger power array a
# minimum-pitch ring kept resistance extraction running past 19 minutes, and
# this spacing brought it to about 4
RING_PITCH = 1_500


def widest(region):
    """Width of the widest line in a region of boxes."""
    return max((min(polygon.bbox().width(), polygon.bbox().height()) for polygon in region.merged().each()), default=0)


def clearances(tap, thick, band, child_metal=0):
    """Space from each child layer to the ring's diffusion, in nm. child_metal is the child's widest Metal1 line."""
    found = {"GatPoly": rule("Gat.d"), "Metal1": metal_space("Metal1", max(band, child_metal)), "SalBlock": rule("Sal.d")}
    if tap == "p":
        found["Activ"] = (rule("pSD.j1") if thick else rule("pSD.j")) + rule("pSD.c1")
        found["NWell"] = rule("NW.f1") if thick else rule("NW.f")
        # the ring's own pSD lies pSD.c1 outside its diffusion
        found["pSD"] = rule("pSD.b") + rule("pSD.c1")
        found["EXTBlock"] = rule("EXTB.c") + rule("pSD.c1")
    else:
        found["Activ"] = rule("Act.b")
        found["pSD"] = rule("pSD.d1") + max(0, rule("Cnt.g1") - rule("Cnt.c"))
    return found


def guard_ring(child, tap, net="B", name=None, width=0.3, space=0.0):
    """The child inside a closed tap ring: p+ in substrate (tap "p") or n+ in NWell (tap "n").

    The ring is contacted at most 1.5 um apart along all four sides and carries
    the port net. A child bulk port on the body that the ring ties must have that
    name, and the ring takes it over. Its inner edge keeps the least legal
    distance to the child, plus space (um).
    """
    if tap not in TAPS:
        raise ParameterError("tap", f"{tap!r} is not 'p' (substrate) or 'n' (NWell)")
    band = length("width", width)
    extra = length("space", space)
    if band < RING_LEAST:
        raise ParameterError("width", f"{width} um is under the {RING_LEAST / 1000:g} um of a contact and its Activ enclosure")
    if band > RING_MOST:
        raise ParameterError("width", f"{width} um is over {RING_MOST / 1000:g} um, past the tie extension limit LU.d")
    if extra < 0:
        raise ParameterError("space", f"{space} um is negative")
    body = {"p": "substrate", "n": "NWell"}[tap]
    wells = child.region("NWell")
    for pin in child.pins:
        if pin.name == net and pin.role != "bulk":
            raise ParameterError("net", f"{net} is the {pin.role} port of {child.name}; a ring can take only the bulk port that it ties")
    for pin in [pin for pin in child.pins if pin.role == "bulk"]:
        tied = pin.layer if pin.layer in ("substrate", "NWell") else "NWell" if wells.interacting(db.Region(pin.box)).count() else "substrate"
        if pin.name == net and tied != body:
            raise ParameterError("tap", f"the {tap} ring ties the {body}, but {child.name} port {net} is its {tied}")
        if pin.name != net and tied == body:
            raise ParameterError("net", f"the {tap} ring ties the {body}, which is {child.name} port {pin.name}; name the ring {pin.name}")
    if tap == "n":
        exposed = child.region("Activ") - child.region("pSD") - child.region("NWell")
        if not exposed.is_empty():
            raise ParameterError("tap", f"an n ring puts NWell over {child.name}, whose N+ diffusion lies in substrate")
    ports = list(child.subckt.ports)
    if net not in ports:
        ports.append(net)
    cell = Cell(name or f"{child.name}_guard", ports)
    cell.place(child, 0, 0, list(child.subckt.ports), name="core")
    thick = not cell.region("ThickGateOx").is_empty()

    inner = db.Box()
    for layer, clearance in clearances(tap, thick, band, widest(child.region("Metal1"))).items():
        shapes = cell.region(layer)
        if not shapes.is_empty():
            inner = inner + shapes.bbox().enlarged(clearance + extra, clearance + extra)
    if inner.empty():
        raise ParameterError("child", f"{child.name} has nothing drawn to guard")
    outer = inner.enlarged(band, band)
    sides = [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        cell.box("Activ", side.left, side.bottom, side.right, side.top)
        cell.box("Metal1", side.left, side.bottom, side.right, side.top)
        if tap == "p":
            grown = side.enlarged(rule("pSD.c1"), rule("pSD.c1"))
            cell.box("pSD", grown.left, grown.bottom, grown.right, grown.top)
    rows = [contact_row(cell, side.left + rule("Cnt.c"), side.bottom, side.right - rule("Cnt.c"), side.top, most=RING_PITCH)
            for side in sides[:2]]
    low, high = rows[0][0].top + rule("Cnt.b"), rows[1][0].bottom - rule("Cnt.b")
    for side in sides[2:]:
        contact_row(cell, side.left, low, side.right, high, horizontal=False, most=RING_PITCH)

    if tap == "n":
        well = rule("NW.e1") if thick else rule("NW.e")
        cover = outer.enlarged(well, well) + cell.region("NWell").bbox()
        cell.box("NWell", cover.left, cover.bottom, cover.right, cover.top)
    if thick:
        cover = outer.enlarged(rule("TGO.c"), rule("TGO.c")) + cell.region("ThickGateOx").bbox() + cell.region("NWell").bbox()
        cell.box("ThickGateOx", cover.left, cover.bottom, cover.right, cover.top)

    for pin in child.pins:
        if pin.name != net:
            cell.add_pin(pin.name, pin.role, pin.layer, pin.box)
    cell.add_pin(net, "bulk", "Metal1", sides[0])
    cell.ring = dict(inner=inner, outer=outer, tap=tap)
    cell.child = child
    return cell
