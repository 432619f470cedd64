import math

from timpa.cell import Cell, ParameterError, um
from timpa.primitives.draw import metal_space, spread
from timpa.primitives.finger import VIA, count, length
from timpa.primitives.rppd import sections_of
from timpa.tech import grid_up, rule

TOP_VIA = rule("TV1.a")
VMIM_PITCH = TOP_VIA + 2 * rule("TV1.b")
# a TopVia1 that ties a dummy's plates lies outside its MIM, this far from it
VIA_CLEAR = rule("MIM.e")
BAR = 1_000


def least_side():
    """Smallest square MIM of MIM.a and MIM.f, on the grid."""
    return max(rule("MIM.a"), grid_up(math.isqrt(rule("MIM.f") - 1) + 1))


# Metal5 wider than Slt.c would need slits
MOST_SIDE = rule("Slt.c") - 2 * rule("MIM.c")


def cmim_array(name, side, pattern, rows=1):
    """Square cap_cmim units of side (um) in columns, with a ring of dummy units.

    pattern gives the section of each column, such as "ABBA", and every
    column holds rows units. A section has ports P (top plate, TopMetal1)
    and M (bottom plate, Metal5) with its letter, on bars that join its
    columns: Metal5 above the array for P and Metal4 below it for M.

    The dummy column at each end is tied to the M port of a section other
    than that of its neighbour, the first such in the pattern, so that its
    coupling to the neighbour adds to the capacitance of no section. With
    one section it is tied to that section's M port.

    Every column is drawn alike. Its bottom plates are one Metal5 strip and
    its top plates one TopMetal1 strip, and the dummy at its top end is
    shorted on P, the one at its bottom end on M, so each column adds the
    same capacitance, wiring included, and the section ratios stay those of
    the column counts.
    """
    size = length("side", side)
    rows = count("rows", rows, 1)
    least = least_side()
    if size < least:
        raise ParameterError("side", f"{side} um is under the {least / 1000:g} um of the smallest MIM (MIM.a, MIM.f)")
    if size > MOST_SIDE:
        raise ParameterError("side", f"{side} um is over {MOST_SIDE / 1000:g} um; its Metal5 plate would need slits (Slt.c)")
    places = sections_of(pattern)
    ports = [port for section in places for port in (f"P{section}", f"M{section}")]
    ends = {}
    for column, neighbour in ((0, pattern[0]), (len(pattern) + 1, pattern[-1])):
        others = [section for section in places if section != neighbour] or [neighbour]
        ends[column] = f"M{others[0]}"

    cell = Cell(name, ports)
    enclosure = rule("MIM.c")
    plate = size + 2 * enclosure
    overhang = grid_up(math.ceil(max(0, rule("TM1.a") - size) / 2))
    strip = size + 2 * overhang
    inset = max(rule("MIM.d"), rule("TV1.d") - overhang)
    gap_y = max(rule("MIM.b"), rule("TM1.b") + 2 * overhang, 2 * enclosure + metal_space("Metal5", plate),
                2 * VIA_CLEAR + TOP_VIA)
    gap_x = max(metal_space("Metal5", plate), rule("TM1.b") + 2 * overhang - 2 * enclosure)
    pitch_x, pitch_y = plate + gap_x, size + gap_y
    columns = len(pattern) + 2
    width = columns * pitch_x - gap_x

    def mim_left(column):
        return column * pitch_x + enclosure

    def mim_low(row):
        return row * pitch_y

    def vmims(column, row):
        left, low = mim_left(column), mim_low(row)
        cell.box("MIM", left, low, left + size, low + size)
        for x in spread(left + inset, left + size - inset, TOP_VIA, VMIM_PITCH):
            for y in spread(low + inset, low + size - inset, TOP_VIA, VMIM_PITCH):
                cell.box("Vmim", x, y, x + TOP_VIA, y + TOP_VIA)

    def top_vias(column, low):
        left = mim_left(column) - overhang
        for x in spread(left + rule("TV1.d"), left + strip - rule("TV1.d"), TOP_VIA, TOP_VIA + rule("TV1.b")):
            cell.box("TopVia1", x, low, x + TOP_VIA, low + TOP_VIA)

    def via4s(column, low, high):
        left = column * pitch_x
        for x in spread(left + rule("V4.c1"), left + plate - rule("V4.c1"), VIA, VIA + rule("V4.b")):
            for y in spread(low + rule("V4.c1"), high - rule("V4.c1"), VIA, VIA + rule("V4.b")):
                cell.box("Via4", x, y, x + VIA, y + VIA)

    # rows: 0 the bottom dummies, 1 to rows the units, rows + 1 the top dummies
    top_row = rows + 1
    tie_low = mim_low(0) - VIA_CLEAR - TOP_VIA
    tie_high = mim_low(top_row) + size + VIA_CLEAR
    island_top = tie_high + TOP_VIA + rule("TV1.c")
    bar_space5 = metal_space("Metal5", BAR)
    bar_space4 = metal_space("Metal4", BAR)
    sections = list(places)
    top_bars, bottom_bars = {}, {}
    for index, section in enumerate(sections):
        low = island_top + metal_space("Metal5", plate) + index * (BAR + bar_space5)
        top_bars[f"P{section}"] = cell.box("Metal5", 0, low, width, low + BAR)
        high = tie_low - rule("TV1.d") - bar_space4 - index * (BAR + bar_space4)
        bottom_bars[f"M{section}"] = cell.box("Metal4", 0, high - BAR, width, high)
    strip_top = max(bar.top for bar in top_bars.values()) + rule("TV1.d")
    strip_bottom = min(bar.bottom for bar in bottom_bars.values())

    sizes = dict(w=um(size), l=um(size))
    number = 0

    def unit(top, bottom, prefix="C"):
        nonlocal number
        number += 1
        cell.subckt.device(f"{prefix}{number}", [top, bottom], "cap_cmim", **sizes)

    for column in range(columns):
        x_plate = column * pitch_x
        x_strip = mim_left(column) - overhang
        for row in range(rows + 2):
            vmims(column, row)
        if column in ends:
            # a dummy column: plates shorted by TopVia1 between its units, tied down to a bottom bar
            tie = ends[column]
            cell.box("Metal5", x_plate, strip_bottom, x_plate + plate, mim_low(top_row) + size + enclosure)
            cell.box("TopMetal1", x_strip, mim_low(0) - overhang, x_strip + strip, mim_low(top_row) + size + overhang)
            for row in range(top_row):
                top_vias(column, mim_low(row) + size + (gap_y - TOP_VIA) // 2)
            via4s(column, bottom_bars[tie].bottom, bottom_bars[tie].top)
            for _ in range(rows + 2):
                unit(tie, tie, "CD")
            continue

        section = pattern[column - 1]
        top, bottom = f"P{section}", f"M{section}"
        # bottom plates: one strip from the bottom bars to the last unit
        cell.box("Metal5", x_plate, strip_bottom, x_plate + plate, mim_low(rows) + size + enclosure)
        via4s(column, bottom_bars[bottom].bottom, bottom_bars[bottom].top)
        # top plates: one strip from the first unit over the top dummy to the top bars
        cell.box("TopMetal1", x_strip, mim_low(1) - overhang, x_strip + strip, strip_top)
        top_vias(column, top_bars[top].bottom + (BAR - TOP_VIA) // 2)
        # the top dummy sits on an island tied to the top strip
        cell.box("Metal5", x_plate, mim_low(top_row) - enclosure, x_plate + plate, island_top)
        top_vias(column, tie_high)
        # the bottom dummy is tied to the bottom strip under it
        cell.box("TopMetal1", x_strip, tie_low - rule("TV1.d"), x_strip + strip, mim_low(0) + size + overhang)
        top_vias(column, tie_low)
        for _ in range(rows):
            unit(top, bottom)
        unit(top, top, "CD")
        unit(bottom, bottom, "CD")

    for port in ports:
        bar = top_bars.get(port) or bottom_bars[port]
        cell.add_pin(port, "signal", "Metal5" if port in top_bars else "Metal4", bar)
    cell.cmim = dict(pattern=pattern, rows=rows, side=size, pitch=pitch_x, ends=[ends[0], ends[columns - 1]],
                     units={section: rows * pattern.count(section) for section in places})
    return cell
