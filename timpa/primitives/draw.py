import math

from timpa import tech
from timpa.tech import grid_down, grid_up, rule


def spread(low, high, size, pitch):
    """Starts of as many cuts of one size as fit between low and high at no less than pitch, centred."""
    span = high - low - size
    if span < 0:
        return []
    count = span // pitch + 1
    step = grid_down(span // (count - 1)) if count > 1 else 0
    offset = grid_down((span - step * (count - 1)) // 2)
    return [low + offset + index * step for index in range(count)]


def spread_within(low, high, size, most, least):
    """Starts of cuts between low and high, centred, no more than most and no less than least apart."""
    span = high - low - size
    if span < 0:
        return []
    count = max(2, math.ceil(span / most) + 1)
    if span // (count - 1) - tech.GRID < least:
        return spread(low, high, size, least)
    # each start on the grid by itself, so rounding does not add up along a long row
    return [low + grid_down(index * span // (count - 1)) for index in range(count)]


def contact_row(cell, left, bottom, right, top, horizontal=True, most=None):
    """Cont cuts along the middle of a box, at the minimum pitch, or at most `most` apart. Returns their boxes."""
    size, pitch = rule("Cnt.a"), rule("Cnt.a") + rule("Cnt.b")
    along = (left, right) if horizontal else (bottom, top)
    starts = spread_within(*along, size, most, pitch) if most else spread(*along, size, pitch)
    if horizontal:
        y = bottom + grid_down((top - bottom - size) // 2)
        return [cell.box("Cont", x, y, x + size, y + size) for x in starts]
    x = left + grid_down((right - left - size) // 2)
    return [cell.box("Cont", x, y, x + size, y + size) for y in starts]


def width_for(current_ma, layer, least):
    """Line width in nm for a current, not under least."""
    return max(least, grid_up(math.ceil(current_ma / tech.LINE_CURRENT[layer] * 1000 - 1e-6)))


def metal_space(layer, width):
    """Space beside a line of this width, by the wide-line rules."""
    if layer == "TopMetal1":
        return rule("TM1.b")
    prefix = "M" + layer[-1]
    if width > rule(f"{prefix}.f.width"):
        return rule(f"{prefix}.f")
    if width > rule(f"{prefix}.e.width"):
        return rule(f"{prefix}.e")
    return rule(f"{prefix}.b")


def pad_side():
    """Side of a square metal pad that holds one via of a stack and meets the least metal area."""
    return max(rule("V1.a") + 2 * rule("V2.c1"), grid_up(math.isqrt(rule("M2.d") - 1) + 1))
