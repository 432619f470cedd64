from timpa import tech
from timpa.cell import Cell, ParameterError, um
from timpa.primitives.draw import contact_row, metal_space, pad_side, width_for
from timpa.primitives.finger import CONT, POLY_BAR, STRIPE, VIA, Stripes, count, current, finger_sizes, row_implant, \
    tie_dummies, well_and_oxide
from timpa.primitives.stack import vias_in
from timpa.tech import grid_down, rule

PORTS = ["DA", "DB", "GA", "GB", "S", "B"]
PAD = pad_side()


def pair_order(n, rows):
    """The units of each row, A or B: ABBA repeated, and BAAB under it in a second row."""
    if isinstance(rows, bool) or rows not in (1, 2):
        raise ParameterError("rows", f"{rows!r} is not 1 or 2")
    n = count("n", n, 2)
    if n % (2 * rows):
        raise ParameterError("n", f"{n} units of each device do not fill {rows} row{'s' if rows > 1 else ''} "
                                  f"of ABBA; n must be a multiple of {2 * rows}")
    repeats = n // (2 * rows)
    return ["ABBA" * repeats, "BAAB" * repeats][:rows]


def pair_row(name, kind, device, width, gate, order, dummies, current_ma, unit_ma):
    """One row of a pair, its units in the given order.

    A unit is two fingers about one drain stripe, and neighbouring units share
    their source stripe. The row is the same turned through 180 degrees with A
    and B exchanged: A gates are contacted above the row and B gates below it,
    the DA line lies above and the DB line below, and S runs in Metal3 along
    the middle. The dummies at the left end are tied below the row and those at
    the right end above it. current_ma is the tail current and unit_ma a unit's
    share of it. Returns the cell and its lines by net.
    """
    stripes = Stripes(width, gate)
    pitch = stripes.pitch
    gates = 2 * dummies + 2 * len(order)
    active_right = gates * pitch + STRIPE

    def gate_left(index):
        return index * pitch + STRIPE

    def column_centre(index):
        return index * pitch + STRIPE // 2

    def mirrored(low, high):
        return width - high, width - low

    cell = Cell(name, PORTS)
    cell.box("Activ", 0, 0, active_right, width)

    # per-unit gate bars, A above the row and B below it, equally far from it
    top_low = max(width + rule("Gat.c") + rule("Gat.b"), width + rule("Cnt.e") - rule("Cnt.d"),
                  max(stripes.metal1_high, width - stripes.metal1_low) + rule("M1.b") - rule("Cnt.d"))
    bars = {"A": (top_low, top_low + POLY_BAR)}
    bars["B"] = mirrored(*bars["A"])
    first_cuts = None
    for unit, device_name in enumerate(order):
        left = gate_left(dummies + 2 * unit)
        right = gate_left(dummies + 2 * unit + 1) + gate
        low, high = bars[device_name]
        cell.box("GatPoly", left, low, right, high)
        cuts = contact_row(cell, left + rule("Cnt.d"), low, right - rule("Cnt.d"), high)
        first_cuts = first_cuts or cuts
        for index in (dummies + 2 * unit, dummies + 2 * unit + 1):
            if device_name == "A":
                cell.box("GatPoly", gate_left(index), -rule("Gat.c"), gate_left(index) + gate, high)
            else:
                cell.box("GatPoly", gate_left(index), low, gate_left(index) + gate, width + rule("Gat.c"))

    # gate lines of one length, symmetric about the middle of the row
    line_left = first_cuts[0].left - rule("M1.c1")
    cut_low = top_low + rule("Cnt.d")
    lines = {"GA": (line_left, cut_low, active_right - line_left, cut_low + CONT)}
    low, high = mirrored(cut_low, cut_low + CONT)
    lines["GB"] = (line_left, low, active_right - line_left, high)

    # dummies, tied below the row at the left end and above it at the right end
    tie_dummies(cell, [(range(0, dummies), column_centre(0))], gate_left, gate, bars["B"], stripes.metal1_high,
                row_top=width)
    tie_dummies(cell, [(range(gates - dummies, gates), column_centre(gates))], gate_left, gate, bars["A"],
                stripes.metal1_low)

    # S along the middle in Metal3, no shorter than the via column
    via_low, via_high = stripes.vias_y[0], stripes.vias_y[-1] + VIA
    source = max(width_for(current_ma, "Metal3", rule("M3.a")), via_high - via_low)
    source += (width - source) % (2 * tech.GRID)
    source_low = (width - source) // 2
    column_low = min(via_low, source_low) - rule("M2.c1")
    column_high = max(via_high, source_low + source) + rule("M2.c1")
    metal2_width = stripes.metal2_for(unit_ma)
    column_low = min(column_low, width - column_high, grid_down((width - -(-rule("M2.d") // metal2_width)) // 2))
    column_high = width - column_low

    # drain lines in Metal2 beyond the stripes' Metal2
    drain = width_for(current_ma / 2, "Metal2", rule("M2.a"))
    half = metal2_width // 2
    drain_low = column_high + metal_space("Metal2", drain)
    first_drain, last_drain = column_centre(dummies + 1), column_centre(gates - dummies - 1)
    lines["DA"] = (first_drain - half, drain_low, last_drain + half, drain_low + drain)
    low, high = mirrored(drain_low, drain_low + drain)
    lines["DB"] = (first_drain - half, low, last_drain + half, high)
    lines["S"] = (column_centre(0) - VIA // 2 - rule("M3.c1"), source_low,
                  column_centre(gates) + VIA // 2 + rule("M3.c1"), source_low + source)

    # stripes, each reaching its line
    for index in range(gates + 1):
        x = column_centre(index)
        stripes.draw(cell, x)
        unit = (index - dummies - 1) // 2
        if index <= dummies or index >= gates - dummies or (index - dummies) % 2 == 0:
            cell.box("Metal2", x - half, column_low, x + half, column_high)
            for y in vias_in(source_low, source_low + source, VIA, rule("V2.b"), rule("M3.c")):
                cell.box("Via2", x - VIA // 2, y, x + VIA // 2, y + VIA)
        elif order[unit] == "A":
            cell.box("Metal2", x - half, column_low, x + half, lines["DA"][3])
        else:
            cell.box("Metal2", x - half, lines["DB"][1], x + half, column_high)

    layers = {"GA": "Metal1", "GB": "Metal1", "DA": "Metal2", "DB": "Metal2", "S": "Metal3"}
    boxes = {net: cell.box(layers[net], *lines[net]) for net in layers}
    row_implant(cell, kind, active_right, width)
    outline = cell.region("Activ").bbox()
    well_and_oxide(cell, kind, outline)
    for net, layer in layers.items():
        cell.add_pin(net, "signal", layer, boxes[net])
    cell.add_pin("B", "bulk", "NWell" if kind.polarity == "p" else "substrate", outline)

    sizes = dict(l=um(gate), m=1)
    for device_name in "AB":
        fingers = 2 * order.count(device_name)
        cell.subckt.device(f"M{device_name}", [f"D{device_name}", f"G{device_name}", "S", "B"], device,
                           w=um(width * fingers), ng=fingers, **sizes)
    return cell, boxes


def cc_pair(name, device, n, w, l, rows=1, dummies=1, current_ma=0.1):
    """A common-centroid pair of two devices, A and B, of n units each.

    A unit is two fingers of width w and length l (um) about a drain stripe. One
    row reads ABBA, repeated; two rows read ABBA over BAAB. Every row has its
    dummies at each end. The routing of A and B is the same on every net, in
    length and in via count, and is sized for a tail current of current_ma.
    """
    kind, width, gate = finger_sizes(device, w, l)
    orders = pair_order(n, rows)
    dummies = count("dummies", dummies, 1)
    current(current_ma)
    # each device carries half the tail, a unit its share of that on its own drain stripe
    unit_ma = current_ma / (2 * n)
    Stripes(width, gate).hold(current_ma, 1 / (2 * n))
    if rows == 1:
        cell, _ = pair_row(name, kind, device, width, gate, orders[0], dummies, current_ma, unit_ma)
        cell.pair = dict(orders=orders)
        return cell

    top, boxes = pair_row(f"{name}_upper", kind, device, width, gate, orders[0], dummies, current_ma, unit_ma)
    bottom, _ = pair_row(f"{name}_lower", kind, device, width, gate, orders[1], dummies, current_ma, unit_ma)
    extent = top.cell.bbox()
    cell = Cell(name, PORTS)
    cell.place(top, 0, 0, PORTS, name="upper")
    shift = extent.height()
    cell.place(bottom, 0, -shift, PORTS, name="lower")
    # the rows turn into themselves about the middle of their diffusion
    right = top.region("Activ").bbox().right

    # joins beyond the ends of the rows: S in Metal3 at both ends, A to the left and B to the right in Metal4
    metal_left = min(top.region(layer).bbox().left for layer in ("Metal1", "Metal2", "Metal3"))
    source = boxes["S"]
    join = max(PAD, width_for(current_ma, "Metal3", rule("M3.a")))
    step = max(metal_space(layer, max(join, source.height())) for layer in ("Metal2", "Metal3", "Metal4"))
    source_right = metal_left - step
    source_left = source_right - join
    drain_x = source_left - step - PAD // 2
    gate_x = drain_x - PAD - step
    for low_x, high_x in ((source_left, source.left), (right - source.left, right - source_left)):
        cell.box("Metal3", low_x, source.bottom, high_x, source.top)
        cell.box("Metal3", low_x, source.bottom - shift, high_x, source.top - shift)
    cell.box("Metal3", source_left, source.bottom - shift, source_right, source.top)
    cell.box("Metal3", right - source_right, source.bottom - shift, right - source_left, source.top)
    for net, x, layers in (("GA", gate_x, ("Metal1", "Metal2", "Metal3")), ("DA", drain_x, ("Metal2", "Metal3")),
                           ("GB", right - gate_x, ("Metal1", "Metal2", "Metal3")), ("DB", right - drain_x, ("Metal2", "Metal3"))):
        line = boxes[net]
        centre = grid_down((line.bottom + line.top) // 2)
        for offset in (0, -shift):
            pad_low = centre - PAD // 2 + offset
            if x < line.left:
                cell.box(layers[0], x - PAD // 2, line.bottom + offset, line.left, line.top + offset)
            else:
                cell.box(layers[0], line.right, line.bottom + offset, x + PAD // 2, line.top + offset)
            for layer in layers:
                cell.box(layer, x - PAD // 2, pad_low, x + PAD // 2, pad_low + PAD)
            for layer in layers:
                via = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}[layer]
                cell.box(via, x - VIA // 2, pad_low + (PAD - VIA) // 2, x + VIA // 2, pad_low + (PAD + VIA) // 2)
        cell.box("Metal4", x - PAD // 2, centre - PAD // 2 - shift, x + PAD // 2, centre - PAD // 2 + PAD)

    for pin in top.pins:
        if pin.name != "B":
            cell.add_pin(pin.name, pin.role, pin.layer, pin.box)
    outline = top.pin("B").box + bottom.pin("B").box.moved(0, -shift)
    cell.add_pin("B", "bulk", top.pin("B").layer, outline)
    cell.pair = dict(orders=orders)
    return cell
