from timpa.primitives.draw import contact_row, metal_space, spread
from timpa.primitives.finger import POLY_BAR, STRIPE, VIA, Stripes, row_implant, tie_dummies, well_and_oxide
from timpa.tech import grid_down, rule

# gate lines are widened past their contacts to keep the RC of a millimetre row well under a nanosecond
GATE_LINE = 1_000


def vias_in(low, high, size, space, enclosure):
    return spread(low + enclosure, high - enclosure, size, size + space)


class Stack:
    """A row of cascoded finger pairs on one diffusion, each reading S G X GC D GC X G S.

    order names the device of each pair, and units gives each device's middle
    and drain roles (X and D of the main device, say). Pairs share their source
    stripes, and dummy fingers at each end are tied to S. The gates of every
    device are joined: G by a Metal1 line below the row, GC by one above it.
    Middle and drain roles that are not strapped run in Metal3 lines over the row.

    A generator draws the gates, places the lines, draws its own straps, then
    the stripes, the lines and the wells, in that order.
    """

    def __init__(self, kind, width, gate, order, units, dummies):
        self.kind, self.width, self.gate, self.dummies = kind, width, gate, dummies
        self.stripes = Stripes(width, gate)
        self.pitch = self.stripes.pitch
        self.roles = ["S"] * (dummies + 1)
        self.kinds = ["dummy"] * dummies
        for device in order:
            middle, drain = units[device]
            self.kinds += ["G", "GC", "GC", "G"]
            self.roles += [middle, drain, middle, "S"]
        self.kinds += ["dummy"] * dummies
        self.roles += ["S"] * dummies
        self.gates = len(self.kinds)
        self.active_right = self.gates * self.pitch + STRIPE
        self.via_low, self.via_high = self.stripes.vias_y[0], self.stripes.vias_y[-1] + VIA
        self.lines = {}
        self.column_low, self.column_high = self.via_low - rule("M2.c1"), self.via_high + rule("M2.c1")

    def gate_left(self, index):
        return index * self.pitch + STRIPE

    def column_centre(self, index):
        return index * self.pitch + STRIPE // 2

    def columns(self, role):
        return [index for index, name in enumerate(self.roles) if name == role]

    def draw_gates(self, cell):
        """Diffusion, gate fingers, the G and GC lines and the dummy ties. Returns the Metal1 gate lines by name."""
        stripes, width, gate, kinds = self.stripes, self.width, self.gate, self.kinds
        cell.box("Activ", 0, 0, self.active_right, width)

        # gate lines, G below the row and GC above it
        bottom_high = min(-rule("Gat.c") - rule("Gat.b"), stripes.metal1_low - rule("M1.b") + rule("Cnt.d"),
                          -rule("Cnt.e") + rule("Cnt.d"))
        top_low = max(width + rule("Gat.c") + rule("Gat.b"), stripes.metal1_high + rule("M1.b") - rule("Cnt.d"),
                      width + rule("Cnt.e") - rule("Cnt.d"))
        first = {name: kinds.index(name) for name in ("G", "GC")}
        last = {name: self.gates - 1 - kinds[::-1].index(name) for name in ("G", "GC")}
        self.poly_bars = {"G": (bottom_high - POLY_BAR, bottom_high), "GC": (top_low, top_low + POLY_BAR)}
        gate_lines = {}
        for name, (low, high) in self.poly_bars.items():
            left, right = self.gate_left(first[name]), self.gate_left(last[name]) + gate
            cell.box("GatPoly", left, low, right, high)
            cuts = contact_row(cell, left + rule("Cnt.d"), low, right - rule("Cnt.d"), high)
            line_left, line_right = cuts[0].left - rule("M1.c1"), cuts[-1].right + rule("M1.c1")
            if name == "G":
                gate_lines[name] = cell.box("Metal1", line_left, cuts[0].top - GATE_LINE, line_right, cuts[0].top)
            else:
                gate_lines[name] = cell.box("Metal1", line_left, cuts[0].bottom, line_right, cuts[0].bottom + GATE_LINE)
        for index, name in enumerate(kinds):
            if name == "G":
                cell.box("GatPoly", self.gate_left(index), self.poly_bars["G"][0], self.gate_left(index) + gate,
                         width + rule("Gat.c"))
            elif name == "GC":
                cell.box("GatPoly", self.gate_left(index), -rule("Gat.c"), self.gate_left(index) + gate,
                         self.poly_bars["GC"][1])

        # dummies, tied to the outermost source stripe at each end
        ends = [(range(0, self.dummies), self.column_centre(0)),
                (range(self.gates - self.dummies, self.gates), self.column_centre(self.gates))]
        tie_dummies(cell, ends, self.gate_left, gate, self.poly_bars["GC"], stripes.metal1_low)
        self.gate_lines = gate_lines
        return gate_lines

    def place_lines(self, widths):
        """Metal3 lines of the given widths, top first, stacked on the middle of the via column.

        The Metal2 of every stripe is stretched to reach them where the row is
        too short. Returns each line's bottom and top.
        """
        space = metal_space("Metal3", max(widths.values()))
        stack_height = sum(widths.values()) + (len(widths) - 1) * space
        top = grid_down((self.via_low + self.via_high + stack_height) // 2)
        for role, line_width in widths.items():
            self.lines[role] = (top - line_width, top)
            top -= line_width + space
        for low, high in self.lines.values():
            self.column_low = min(self.column_low, low - rule("M2.c1"))
            self.column_high = max(self.column_high, high + rule("M2.c1"))
        return self.lines

    def draw_stripes(self, cell, straps, metal2_width):
        """Contacts, Metal1 and Metal2 of every stripe, each reaching its strap or its line.

        straps gives the bottom and top of each strapped role.
        """
        half = metal2_width // 2
        for index, role in enumerate(self.roles):
            x = self.column_centre(index)
            self.stripes.draw(cell, x)
            if role in straps:
                low, high = straps[role]
                if high <= self.column_low:
                    cell.box("Metal2", x - half, low, x + half, self.column_high)
                else:
                    cell.box("Metal2", x - half, self.column_low, x + half, high)
            else:
                cell.box("Metal2", x - half, self.column_low, x + half, self.column_high)
                low, high = self.lines[role]
                for y in vias_in(low, high, VIA, rule("V2.b"), rule("M3.c")):
                    cell.box("Via2", x - VIA // 2, y, x + VIA // 2, y + VIA)

    def draw_lines(self, cell):
        """The Metal3 lines from the first to the last stripe of their role. Returns their boxes."""
        boxes = {}
        for role, (low, high) in self.lines.items():
            xs = [self.column_centre(index) for index in self.columns(role)]
            boxes[role] = cell.box("Metal3", xs[0] - VIA // 2 - rule("M3.c1"), low, xs[-1] + VIA // 2 + rule("M3.c1"), high)
        return boxes

    def draw_wells(self, cell):
        """Implant and wells. Returns the diffusion outline."""
        outline = cell.region("Activ").bbox()
        row_implant(cell, self.kind, self.active_right, self.width)
        well_and_oxide(cell, self.kind, outline)
        return outline

