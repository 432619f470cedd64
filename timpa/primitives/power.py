import math
from dataclasses import dataclass, replace

from timpa import tech
from timpa.cell import Cell, ParameterError, um
from timpa.primitives.draw import width_for
from timpa.primitives.finger import COLUMN, VIA, count, finger_sizes
from timpa.primitives.stack import Stack, vias_in
from timpa.tech import grid_up, rule

STRAP_LAYERS = ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
STACK = ("Via2", "Via3", "Via4")
TOP_VIA = rule("TV1.a")
KELVIN = rule("M3.a")
SLIT_FREE = rule("Slt.c")
STRAP_STEP = 500


def arrangement(pairs, places, per_place):
    """Finger pairs in row order, "main" or "sense", with the sense places symmetric about the centre."""
    edge = (pairs + places) // (2 * places)
    inner, extra = divmod(pairs - 2 * edge, places - 1)
    gaps = [inner] * (places - 1)
    middle = (places - 1) // 2
    if (places - 1) % 2:
        if extra % 2:
            gaps[middle] += 1
            extra -= 1
        pairs_of_gaps = [(middle - 1 - index, middle + 1 + index) for index in range(extra // 2)]
    else:
        if extra % 2:
            raise ParameterError("places", f"{places} places put one at the centre, which leaves {pairs} main finger pairs "
                                           "unequal on its two sides; use an even number of places or of pairs")
        pairs_of_gaps = [(middle - 1 - index, middle + index) for index in range(extra // 2)]
    for low, high in pairs_of_gaps:
        gaps[low] += 1
        gaps[high] += 1
    order = ["main"] * edge
    for gap in gaps:
        order += ["sense"] * per_place + ["main"] * gap
    return order + ["sense"] * per_place + ["main"] * edge


def strap_shares():
    """Share of a strap's current in each of its layers, which lie in parallel."""
    conductance = {layer: 1 / tech.SHEET_OHM[layer] for layer in STRAP_LAYERS}
    total = sum(conductance.values())
    return {layer: value / total for layer, value in conductance.items()}


@dataclass(frozen=True)
class Wiring:
    """The drawn wiring between a pin and the fingers, in nm: the strap, and each stripe with its via column.

    Its resistance is taken from the middle of the strap to the farthest finger,
    for a current spread evenly along the row. Each half of the row carries half
    the current to the middle, so the far end sees a quarter of the strap's
    resistance at the full current, halved again because the current falls off
    along the half. Each stripe and its via column carry their share.
    """

    row: int
    columns: int
    contacts: int
    vias: int
    width: int
    lead: int
    lead_width: int
    band: int = 0

    def stack_rows(self):
        """Rows of Via2 to Via4, and of TopVia1, in a via column across the strap."""
        return (len(vias_in(0, self.band, VIA, rule("V2.b"), rule("V2.c1"))),
                len(vias_in(0, self.band, TOP_VIA, rule("TV1.b"), rule("TV1.d"))))

    def ohm(self, sheet=None, cuts=None):
        """Resistance at the given ohm per square and per cut, by default the kit's high-resistance corner."""
        sheet = sheet or tech.SHEET_OHM
        cuts = cuts or tech.CUT_OHM
        via_rows, top_rows = self.stack_rows()
        strap = self.row / (8 * self.band) / sum(1 / sheet[layer] for layer in STRAP_LAYERS)
        stripe = (cuts["Cont"] / self.contacts + cuts["Via1"] / self.vias + sheet["Metal1"] * self.width / COLUMN
                  + sheet["Metal2"] * self.lead / self.lead_width)
        stack = sum(cuts[via] / via_rows for via in STACK) + cuts["TopVia1"] / top_rows
        return strap + (stripe + stack) / self.columns


def strap_for(least, wiring, wiring_ohm):
    """The wiring with the narrowest strap, from least up to the slit-free width, within wiring_ohm, or None."""
    for band in [*range(least, SLIT_FREE, STRAP_STEP), SLIT_FREE]:
        widened = replace(wiring, band=band)
        if all(widened.stack_rows()) and widened.ohm() <= wiring_ohm:
            return widened
    return None


def power_array(name, device, nf, w, l, current_ma, ratio=100, places=4, dummies=1, wiring_ohm=0.25):
    """A power device and its cascode stacked on one diffusion, with a sense device and its cascode inside.

    Every pair of main fingers reads S G X GC D GC X G S along the row. The sense
    fingers take the same form at places spread symmetrically about the centre,
    with SX for X and their own drain island SD, and share the main source
    stripes. Dummy fingers at each end are tied to S. The straps of D and S, in
    Metal2 to TopMetal1 below and above the row, are sized for current_ma and so
    that the wiring from each pin to the farthest finger adds at most wiring_ohm
    at the kit's high-resistance corner.
    """
    kind, width, gate = finger_sizes(device, w, l)
    nf = count("nf", nf, 2)
    ratio = count("ratio", ratio, 1)
    places = count("places", places, 4)
    dummies = count("dummies", dummies, 1)
    if isinstance(current_ma, bool) or not isinstance(current_ma, (int, float)) or not 0 < current_ma < math.inf:
        raise ParameterError("current_ma", f"{current_ma!r} is not a current of more than 0 mA")
    if isinstance(wiring_ohm, bool) or not isinstance(wiring_ohm, (int, float)) or not 0 < wiring_ohm < math.inf:
        raise ParameterError("wiring_ohm", f"{wiring_ohm!r} is not a resistance of more than 0 ohm")
    if nf % 2:
        raise ParameterError("nf", f"{nf} is odd; main fingers pair up about each source stripe")
    if nf % ratio:
        raise ParameterError("ratio", f"{ratio} does not divide the {nf} main fingers")
    sense = nf // ratio
    if sense % (2 * places):
        raise ParameterError("places", f"{sense} sense fingers do not fill {places} places evenly in pairs "
                                       "about their drain islands")
    order = arrangement(nf // 2, places, sense // (2 * places))

    row = Stack(kind, width, gate, order, {"main": ("X", "D"), "sense": ("SX", "SD")}, dummies)
    stripes, roles, kinds, gates = row.stripes, row.roles, row.kinds, row.gates
    column_centre = row.column_centre

    # current of a source or drain stripe between two fingers
    finger_ma = current_ma / nf
    column_ma = 2 * finger_ma
    stripes.hold(current_ma, 2 / nf)

    cell = Cell(name, ["D", "G", "GC", "S", "B", "X", "SD", "SX"])
    gate_lines = row.draw_gates(cell)

    # Kelvin and sense lines in Metal3, over the row where it is tall enough
    sense_ma = current_ma / ratio
    islands = [column_centre(index) for index in row.columns("SD")]
    centre = row.active_right // 2
    # the sense drain line may drop no more at the sense current than the drain strap at the main current
    reach = 0.0
    for point in islands:
        side = 1 if point > centre else -1
        path = sum(sense_ma / len(islands) * min(abs(other - centre), abs(point - centre))
                   for other in islands if (other - centre) * side > 0)
        reach = max(reach, path)
    sense_line = max(width_for(sense_ma, "Metal3", KELVIN),
                     grid_up(math.ceil(tech.SHEET_OHM["Metal3"] * reach / (ratio * wiring_ohm * sense_ma))))
    lines = row.place_lines({"SD": sense_line, "SX": KELVIN, "X": KELVIN})
    via_low, via_high = row.via_low, row.via_high

    # straps, sized for the share of current in each layer and for the wiring resistance
    metal2_width = stripes.metal2_for(column_ma)
    gap = rule("M2.f")
    source_high = min(row.column_low, gate_lines["G"].bottom) - gap
    drain_low = max(row.column_high, gate_lines["GC"].top) + gap
    columns = {role: row.columns(role) for role in ("S", "D")}
    wiring = Wiring(row=row.active_right, columns=len(columns["D"]), contacts=len(stripes.contacts_y),
                    vias=len(stripes.vias_y), width=width, lead=max(via_high - source_high, drain_low - via_low),
                    lead_width=metal2_width)
    # each half of a strap carries half the current to its middle
    narrowest = max([rule("TM1.a")] + [width_for(share * current_ma / 2, layer, 0) for layer, share in strap_shares().items()])
    if narrowest > SLIT_FREE:
        raise ParameterError("current_ma", f"{current_ma} mA is over what straps of {SLIT_FREE / 1000:g} um carry (Slt.c)")
    wiring = strap_for(narrowest, wiring, wiring_ohm)
    if wiring is None:
        raise ParameterError("nf", f"a row of {nf} fingers needs straps wider than the {SLIT_FREE / 1000:g} um "
                                   f"of Slt.c to keep its wiring within {wiring_ohm} ohm")
    band = wiring.band
    via_rows, top_rows = wiring.stack_rows()
    if min(via_rows * tech.CUT_CURRENT["Via2"], top_rows * tech.CUT_CURRENT["TopVia1"]) < column_ma:
        raise ParameterError("current_ma", f"{current_ma} mA is over what the strap vias of one stripe carry")
    sense_vias = len(vias_in(*lines["SD"], VIA, rule("V2.b"), rule("M3.c")))
    if sense_vias * tech.CUT_CURRENT["Via2"] < column_ma:
        raise ParameterError("current_ma", f"{current_ma} mA is over what the vias of one sense drain island carry")

    edge = max(TOP_VIA // 2 + rule("TV1.d"), VIA // 2 + rule("V2.c1"))
    strap_left, strap_right = column_centre(0) - edge, column_centre(gates) + edge
    straps = {"S": (source_high - band, source_high), "D": (drain_low, drain_low + band)}
    pins = {}
    for role, (low, high) in straps.items():
        for layer in STRAP_LAYERS:
            box = cell.box(layer, strap_left, low, strap_right, high)
        pins[role] = box
        # the source stripes either side of a dummy can lie closer than two top vias
        for index in columns[role]:
            if index < dummies or index > gates - dummies:
                continue
            x = column_centre(index)
            for via in STACK:
                for y in vias_in(low, high, VIA, rule("V2.b"), rule("V2.c1")):
                    cell.box(via, x - VIA // 2, y, x + VIA // 2, y + VIA)
            for y in vias_in(low, high, TOP_VIA, rule("TV1.b"), rule("TV1.d")):
                cell.box("TopVia1", x - TOP_VIA // 2, y, x + TOP_VIA // 2, y + TOP_VIA)

    # source, drain and middle stripes, and the lines
    row.draw_stripes(cell, straps, metal2_width)
    pins.update(row.draw_lines(cell))
    outline = row.draw_wells(cell)

    for role in ("D", "S"):
        cell.add_pin(role, "signal", "TopMetal1", pins[role])
    for role in ("X", "SD", "SX"):
        cell.add_pin(role, "signal", "Metal3", pins[role])
    cell.add_pin("G", "signal", "Metal1", gate_lines["G"])
    cell.add_pin("GC", "signal", "Metal1", gate_lines["GC"])
    cell.add_pin("B", "bulk", "NWell" if kind.polarity == "p" else "substrate", outline)

    sizes = dict(l=um(gate), ng=nf, m=1)
    cell.subckt.device("M1", ["X", "G", "S", "B"], device, w=um(width * nf), **sizes)
    cell.subckt.device("M2", ["D", "GC", "X", "B"], device, w=um(width * nf), **sizes)
    sizes["ng"] = sense
    cell.subckt.device("M3", ["SX", "G", "S", "B"], device, w=um(width * sense), **sizes)
    cell.subckt.device("M4", ["SD", "GC", "SX", "B"], device, w=um(width * sense), **sizes)
    cell.power = dict(current_ma=current_ma, ratio=ratio, order=order, roles=roles, kinds=kinds, band=band,
                      wiring=wiring, wiring_ohm=wiring.ohm(), wiring_bound=wiring_ohm, sense_line=sense_line)
    return cell
