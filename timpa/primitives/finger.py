import math

from timpa import tech
from timpa.cell import Cell, ParameterError, um
from timpa.primitives.draw import contact_row, metal_space, spread, width_for
from timpa.tech import grid_down, grid_up, rule

CONT = rule("Cnt.a")
VIA = rule("V1.a")
# source and drain stripe between two gates: a contact and its space to each gate
STRIPE = CONT + 2 * rule("Cnt.f")
COLUMN = VIA + 2 * rule("V1.c")
POLY_BAR = CONT + 2 * rule("Cnt.d")
# narrower fingers would need a dog-bone diffusion, which is not drawn
CONTACTED = CONT + 2 * rule("Cnt.c")
SLIT_FREE = rule("Slt.c")


def device_of(device):
    if device not in tech.DEVICES:
        raise ParameterError("device", f"'{device}' is not a device of ihp-sg13g2 ({', '.join(tech.DEVICES)})")
    return tech.DEVICES[device]


def length(parameter, um_value):
    if isinstance(um_value, bool):
        raise ParameterError(parameter, f"{um_value!r} is not a length in um")
    try:
        value = tech.nm(um_value)
    except (TypeError, ValueError, OverflowError):
        raise ParameterError(parameter, f"{um_value} is not a length in um to the nanometre") from None
    if abs(value) > tech.COORDINATE_MOST:
        raise ParameterError(parameter, f"{um_value} um is past the layout's 32-bit coordinates")
    if not tech.on_grid(value):
        raise ParameterError(parameter, f"{um_value} um is off the {tech.GRID} nm grid")
    return value


def count(parameter, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(parameter, f"{value!r} is not a whole number")
    if value < least:
        raise ParameterError(parameter, f"{value} is under the minimum of {least}")
    return value


def finger_sizes(device, w, l):
    """The device, finger width and gate length in nm, within the device's limits."""
    kind = device_of(device)
    width = length("w", w)
    gate = length("l", l)
    if width < kind.w_min:
        raise ParameterError("w", f"{w} um is under the {device} minimum of {kind.w_min / 1000:g} um")
    if width < CONTACTED:
        raise ParameterError("w", f"{w} um is under the {CONTACTED / 1000:g} um of a contacted stripe (Cnt.a, Cnt.c)")
    if width > kind.w_max:
        raise ParameterError("w", f"{w} um is over the finger maximum of {kind.w_max / 1000:g} um")
    if gate < kind.l_min:
        raise ParameterError("l", f"{l} um is under the {device} minimum of {kind.l_min / 1000:g} um ({kind.l_rule})")
    return kind, width, gate


def current(current_ma):
    if not isinstance(current_ma, (int, float)) or isinstance(current_ma, bool) or not current_ma >= 0 or math.isinf(current_ma):
        raise ParameterError("current_ma", f"{current_ma!r} is not a current of 0 mA or more")
    return current_ma


class Stripes:
    """Contacts, vias and metal of one source or drain stripe, and what they carry."""

    def __init__(self, width, gate):
        self.pitch = gate + STRIPE
        self.contacts_y = spread(rule("Cnt.c"), width - rule("Cnt.c"), CONT, CONT + rule("Cnt.b"))
        centre = grid_down(width // 2)
        height = max(width - 2 * (rule("Cnt.c") - rule("M1.c1")), grid_up(math.ceil(rule("M1.d") / COLUMN)))
        low = centre - grid_up(height // 2)
        self.metal1_low = min(low, rule("Cnt.c") - rule("M1.c1"))
        self.metal1_high = max(low + grid_up(height), width - rule("Cnt.c") + rule("M1.c1"))
        self.vias_y = spread(self.metal1_low + rule("V1.c1"), self.metal1_high - rule("V1.c1"), VIA, VIA + rule("V1.b"))

    def draw(self, cell, x):
        """Contacts, Metal1 and Via1 of the stripe centred on x."""
        for y in self.contacts_y:
            cell.box("Cont", x - CONT // 2, y, x + CONT // 2, y + CONT)
        cell.box("Metal1", x - COLUMN // 2, self.metal1_low, x + COLUMN // 2, self.metal1_high)
        for y in self.vias_y:
            cell.box("Via1", x - VIA // 2, y, x + VIA // 2, y + VIA)

    def hold(self, current_ma, share):
        """Refuse current_ma when the share of it that one stripe carries is over what the stripe carries."""
        limits = self.limits_ma()
        least = min(limits, key=limits.get)
        if current_ma * share > limits[least] + 1e-9:
            raise ParameterError("current_ma", f"{current_ma} mA is over the {limits[least] / share:g} mA that the {least} carry")

    def metal2_for(self, column_ma):
        """Width of a stripe's Metal2 for the current it carries, even in grid steps so that it centres on the grid."""
        width = max(rule("M2.a"), width_for(column_ma, "Metal2", rule("M2.a")))
        return width + width % (2 * tech.GRID)

    def metal2_most(self):
        """Widest Metal2 stripe on the finger pitch, in nm."""
        wide = grid_down(self.pitch - rule("M2.e"))
        if wide > rule("M2.e.width"):
            return wide - wide % (2 * tech.GRID)
        narrow = min(rule("M2.e.width"), self.pitch - rule("M2.b"))
        return narrow - narrow % (2 * tech.GRID)

    def limits_ma(self):
        """Current that one stripe carries, by what limits it.

        Vias are spread along the stripe, so the Metal1 between a contact and
        its nearest via carries at most the stripe current over the via count.
        """
        per_via = min(tech.CUT_CURRENT["Via1"], tech.LINE_CURRENT["Metal1"] * COLUMN / 1000)
        return {
            "contacts": len(self.contacts_y) * tech.CUT_CURRENT["Cont"],
            "vias": len(self.vias_y) * per_via,
            "Metal2 stripes": tech.LINE_CURRENT["Metal2"] * self.metal2_most() / 1000,
        }


class Bus:
    """A Metal2 bus for current_ma in equal strips no wider than Slt.c allows without slits.

    The strips are joined by every stripe of their net and by a bar at each end.
    The pin is the middle strip (the outer one of two), so a bar carries the
    current of the strips on one side of it. A bar ends on the edge of a stripe,
    which adds up to period to its width.
    """

    # more strips would put more of the current through the bars
    MOST_STRIPS = 3

    def __init__(self, current_ma, period):
        total = width_for(current_ma, "Metal2", rule("M2.a"))
        for count in range(-(-total // SLIT_FREE), self.MOST_STRIPS + 1):
            bar = width_for(current_ma * beyond(count) / count, "Metal2", rule("M2.a"))
            if count == 1 or bar <= SLIT_FREE - period:
                break
        else:
            raise ParameterError("current_ma", f"{current_ma} mA is over the {bus_most_ma(period):g} mA that a Metal2 bus "
                                               f"carries in strips of at most {SLIT_FREE / 1000:g} um (Slt.c)")
        self.count = count
        self.strip = grid_up(-(-total // count))
        self.bar = bar if count > 1 else 0
        self.space = metal_space("Metal2", self.strip)

    def reach(self, inner, direction):
        """The inner edge of the outermost strip, which every stripe of the net reaches."""
        return inner + direction * (self.count - 1) * (self.strip + self.space)

    def draw(self, cell, inner, direction, right, stripes):
        """Draw the strips from the inner edge outward (direction 1 up, -1 down) and return the pin strip.

        stripes holds the left and right edges of the net's stripes, in order.
        """
        boxes = []
        for index in range(self.count):
            near = inner + direction * index * (self.strip + self.space)
            far = near + direction * self.strip
            boxes.append(cell.box("Metal2", 0, min(near, far), right, max(near, far)))
        if self.count > 1:
            first = next((edges for edges in stripes if edges[1] - stripes[0][0] >= self.bar), None)
            last = next((edges for edges in reversed(stripes) if stripes[-1][1] - edges[0] >= self.bar), None)
            if first is None or last is None or first[1] >= last[0]:
                raise ParameterError("current_ma", "the end bars of the bus would meet; the array is too short for its rating")
            low, high = min(box.bottom for box in boxes), max(box.top for box in boxes)
            cell.box("Metal2", stripes[0][0], low, first[1], high)
            cell.box("Metal2", last[0], low, stripes[-1][1], high)
        return boxes[self.count // 2]


def beyond(count):
    """Strips on the far side of the pin strip from one of its bars."""
    return max(count // 2, count - 1 - count // 2)


def bus_most_ma(period):
    """The most current that a Metal2 bus in slit-free strips carries."""
    strip = tech.LINE_CURRENT["Metal2"] * SLIT_FREE / 1000
    bar = tech.LINE_CURRENT["Metal2"] * max(0, SLIT_FREE - period) / 1000
    return max([strip] + [min(count * strip, bar * count / beyond(count)) for count in range(2, Bus.MOST_STRIPS + 1)])


def rating_ma(device, nf, w, l):
    """The most current that a finger array of these sizes can be rated for."""
    device_of(device)
    stripes = Stripes(length("w", w), length("l", l))
    return min(min(stripes.limits_ma().values()) * nf / min(2, nf), bus_most_ma(2 * stripes.pitch))


def tie_dummies(cell, ends, gate_left, gate, strap, column_end, row_top=None):
    """Dummy gates tied through a poly strap of their own to the outermost source stripe at each end.

    ends holds the dummy gate indices at an end of the row, each with the centre
    of the outermost stripe there. strap is the strap's bottom and top, above the
    row, or below it when row_top (the top of the diffusion) is given. The Metal1
    of the outer stripe is drawn from column_end to the tie.
    """
    strap_low, strap_high = strap
    below = row_top is not None
    for indices, outer in ends:
        low_x, high_x = gate_left(indices[0]), gate_left(indices[-1]) + gate
        if high_x - low_x < POLY_BAR:
            low_x, high_x = (high_x - POLY_BAR, high_x) if outer < low_x else (low_x, low_x + POLY_BAR)
        for index in indices:
            if below:
                cell.box("GatPoly", gate_left(index), strap_low, gate_left(index) + gate, row_top + rule("Gat.c"))
            else:
                cell.box("GatPoly", gate_left(index), -rule("Gat.c"), gate_left(index) + gate, strap_high)
        cell.box("GatPoly", low_x, strap_low, high_x, strap_high)
        cuts = contact_row(cell, low_x + rule("Cnt.d"), strap_low, high_x - rule("Cnt.d"), strap_high)
        left = min(cuts[0].left - rule("M1.c1"), outer - COLUMN // 2)
        right = max(cuts[-1].right + rule("M1.c1"), outer + COLUMN // 2)
        height = max(CONT, grid_up(math.ceil(rule("M1.d") / (right - left))))
        if below:
            bottom = cuts[0].top - height
            cell.box("Metal1", left, bottom, right, cuts[0].top)
            cell.box("Metal1", outer - COLUMN // 2, bottom, outer + COLUMN // 2, column_end)
        else:
            top = cuts[0].bottom + height
            cell.box("Metal1", left, cuts[0].bottom, right, top)
            cell.box("Metal1", outer - COLUMN // 2, column_end, outer + COLUMN // 2, top)


def row_implant(cell, kind, right, width):
    """The pSD over a PMOS row of diffusion from 0 to right and 0 to width, or None for an NMOS row."""
    if kind.polarity == "p":
        gate_space = rule("pSD.i1") if kind.thick else rule("pSD.i")
        return cell.box("pSD", -rule("pSD.c"), -gate_space, right + rule("pSD.c"), width + gate_space)
    return None


def well_and_oxide(cell, kind, outline):
    """NWell around the outline of a PMOS and its ties, and ThickGateOx over a thick-oxide device."""
    if kind.polarity == "p":
        well = max(rule("NW.c1"), rule("NW.e1")) if kind.thick else max(rule("NW.c"), rule("NW.e"))
        cell.box("NWell", outline.left - well, outline.bottom - well, outline.right + well, outline.top + well)
    if kind.thick:
        cover = (outline + cell.region("GatPoly").bbox()).enlarged(rule("TGO.c"), rule("TGO.c"))
        if kind.polarity == "p":
            cover = cover + cell.region("NWell").bbox()
        cell.box("ThickGateOx", cover.left, cover.bottom, cover.right, cover.top)


def finger_array(name, device, nf, w, l, dummies=0, gate_ends=1, bulk=True, current_ma=0.0):
    """A row of nf gate fingers of width w and length l (um) on one diffusion.

    Sources and drains alternate from a source at the left. The gates are strapped
    in poly and Metal1 at the top, or at both ends. Dummy fingers at each end are
    tied to the source. With bulk, a tap row below the device carries the B pin;
    without it, B is the substrate or the NWell and a guard ring or a parent ties it.
    Contacts, vias and metal are sized for current_ma between D and S.
    """
    kind, width, gate = finger_sizes(device, w, l)
    nf = count("nf", nf, 1)
    dummies = count("dummies", dummies, 0)
    if isinstance(gate_ends, bool) or not isinstance(gate_ends, int) or gate_ends not in (1, 2):
        raise ParameterError("gate_ends", f"{gate_ends!r} is not 1 or 2")
    if not isinstance(bulk, bool):
        raise ParameterError("bulk", f"{bulk!r} is not True or False")
    current(current_ma)

    stripes = Stripes(width, gate)
    pitch = stripes.pitch
    gates = nf + 2 * dummies
    columns = gates + 1
    active_right = gates * pitch + STRIPE

    def gate_left(index):
        return index * pitch + STRIPE

    def column_centre(index):
        return index * pitch + STRIPE // 2

    def role(index):
        if index < dummies or index > dummies + nf:
            return "S"
        return "S" if (index - dummies) % 2 == 0 else "D"

    column_ma = current_ma * min(2, nf) / nf
    stripes.hold(current_ma, min(2, nf) / nf)
    contacts_y, vias_y = stripes.contacts_y, stripes.vias_y
    metal1_low, metal1_high = stripes.metal1_low, stripes.metal1_high
    metal2_width = stripes.metal2_for(column_ma)
    bus = Bus(current_ma, 2 * pitch)

    cell = Cell(name, ["D", "G", "S", "B"])
    cell.box("Activ", 0, 0, active_right, width)

    # gate straps
    contact_top_low = max(width + rule("Cnt.e"), metal1_high + rule("M1.b"))
    strap_low = contact_top_low - rule("Cnt.d")
    strap_high = strap_low + POLY_BAR
    first, last = gate_left(dummies), gate_left(dummies + nf - 1) + gate
    if last - first < POLY_BAR:
        first = grid_down((first + last - POLY_BAR) // 2)
        last = first + POLY_BAR
    bars = [(strap_low, strap_high)]
    if gate_ends == 2:
        contact_bottom_high = min(-rule("Cnt.e"), metal1_low - rule("M1.b"))
        bars.append((contact_bottom_high + rule("Cnt.d") - POLY_BAR, contact_bottom_high + rule("Cnt.d")))
    gate_bars = []
    for low, high in bars:
        cell.box("GatPoly", first, low, last, high)
        cuts = contact_row(cell, first + rule("Cnt.d"), low, last - rule("Cnt.d"), high)
        left, right = cuts[0].left - rule("M1.c1"), cuts[-1].right + rule("M1.c1")
        height = max(CONT, grid_up(math.ceil(rule("M1.d") / (right - left))))
        bottom = cuts[0].bottom if high > 0 else cuts[0].top - height
        gate_bars.append(cell.box("Metal1", left, bottom, right, bottom + height))
    poly_low = bars[1][0] if gate_ends == 2 else -rule("Gat.c")
    for index in range(dummies, dummies + nf):
        cell.box("GatPoly", gate_left(index), poly_low, gate_left(index) + gate, strap_high)

    # dummies, tied to the outermost source stripe at each end
    if dummies:
        ends = [(range(0, dummies), column_centre(0)), (range(dummies + nf, gates), column_centre(columns - 1))]
        tie_dummies(cell, ends, gate_left, gate, (strap_low, strap_high), metal1_low)

    # source and drain stripes
    via_low, via_high = vias_y[0], vias_y[-1] + VIA
    source_bus_top = via_low - rule("M2.c1") - bus.space
    drain_bus_bottom = via_high + rule("M2.c1") + bus.space
    half = metal2_width // 2
    edges = {"S": [], "D": []}
    for index in range(columns):
        x = column_centre(index)
        stripes.draw(cell, x)
        edges[role(index)].append((x - half, x + half))
        if role(index) == "S":
            cell.box("Metal2", x - half, bus.reach(source_bus_top, -1), x + half, via_high + rule("M2.c1"))
        else:
            cell.box("Metal2", x - half, via_low - rule("M2.c1"), x + half, bus.reach(drain_bus_bottom, 1))
    source_bus = bus.draw(cell, source_bus_top, -1, active_right, edges["S"])
    drain_bus = bus.draw(cell, drain_bus_bottom, 1, active_right, edges["D"])

    # implants, bulk tap and wells
    metal1_bottom = min([metal1_low] + [bar.bottom for bar in gate_bars])
    if kind.polarity == "p":
        tap_top = row_implant(cell, kind, active_right, width).bottom - rule("pSD.d1")
    else:
        gate_space = rule("pSD.j1") if kind.thick else rule("pSD.j")
        tap_top = -gate_space - rule("pSD.c1")
    tap_top = grid_down(min(tap_top, poly_low - rule("Gat.d"), metal1_bottom - rule("M1.b")))
    outline = cell.region("Activ").bbox()
    if bulk:
        tap = cell.box("Activ", 0, tap_top - CONTACTED, active_right, tap_top)
        contact_row(cell, rule("Cnt.c"), tap.bottom, active_right - rule("Cnt.c"), tap.top)
        tap_metal = cell.box("Metal1", 0, tap.bottom, active_right, tap.top)
        if kind.polarity == "n":
            grown = tap.enlarged(rule("pSD.c1"), rule("pSD.c1"))
            cell.box("pSD", grown.left, grown.bottom, grown.right, grown.top)
        outline = outline + tap
        cell.add_pin("B", "bulk", "Metal1", tap_metal)
    else:
        cell.add_pin("B", "bulk", "NWell" if kind.polarity == "p" else "substrate", outline)
    well_and_oxide(cell, kind, outline)

    cell.add_pin("D", "signal", "Metal2", drain_bus)
    cell.add_pin("G", "signal", "Metal1", gate_bars[0])
    cell.add_pin("S", "signal", "Metal2", source_bus)

    sizes = dict(l=um(gate), ng=1, m=1)
    cell.subckt.device("M1", ["D", "G", "S", "B"], device, w=um(width * nf), l=um(gate), ng=nf, m=1)
    if dummies and nf % 2:
        # the first dummy past an odd count sits between the last drain and a source stripe
        cell.subckt.device("MD1", ["D", "S", "S", "B"], device, w=um(width), **sizes)
    return cell
