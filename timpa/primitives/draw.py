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


def contact_row(cell, left, bottom, right, top, horizontal=True):
    """Cont cuts along the middle of a box, at the minimum pitch. Returns their boxes."""
    size, pitch = rule("Cnt.a"), rule("Cnt.a") + rule("Cnt.b")
    if horizontal:
        y = bottom + grid_down((top - bottom - size) // 2)
        return [cell.box("Cont", x, y, x + size, y + size) for x in spread(left, right, size, pitch)]
    x = left + grid_down((right - left - size) // 2)
    return [cell.box("Cont", x, y, x + size, y + size) for y in spread(bottom, top, size, pitch)]


def width_for(current_ma, layer, least):
    """Line width in nm for a current, not under least."""
    return max(least, grid_up(math.ceil(current_ma / tech.LINE_CURRENT[layer] * 1000 - 1e-6)))


def metal_space(layer, width):
    """Space beside a line of this width, by the wide-line rules."""
    prefix = {"Metal1": "M1", "Metal2": "M2"}[layer]
    if width > rule(f"{prefix}.f.width"):
        return rule(f"{prefix}.f")
    if width > rule(f"{prefix}.e.width"):
        return rule(f"{prefix}.e")
    return rule(f"{prefix}.b")
