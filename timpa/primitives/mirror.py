from timpa.cell import Cell, ParameterError, um
from timpa.primitives.draw import pad_side, width_for
from timpa.primitives.finger import VIA, count, current, finger_sizes
from timpa.primitives.guard import guard_ring
from timpa.primitives.stack import Stack
from timpa.tech import grid_down, rule

PAD = pad_side()


def mirror_order(units, ratio):
    """Reference ("ref") and output ("out") finger pairs in row order, a mirror image about the centre."""
    outputs = units * ratio
    if units % 2 and outputs % 2:
        raise ParameterError("ratio", f"{units} reference and {outputs} output units cannot lie symmetric about the "
                                      "centre; use an even unit count or an even ratio")
    # from the centre outward, the reference units of one half spread evenly among its output units
    references, others = units // 2, outputs // 2
    slots = references + others
    taken = {round((index + 0.5) * slots / references - 0.5) for index in range(references)}
    half = ["ref" if slot in taken else "out" for slot in range(slots)]
    centre = ["ref"] if units % 2 else []
    return half[::-1] + centre + half


def cascode_mirror(name, device, w, l, ratio, units=1, dummies=1, current_ma=0.1):
    """A cascode current mirror of ratio 1:ratio in a guard ring.

    The reference has units finger pairs and the output units times ratio, each
    pair reading S G X GC D GC X G S with the cascode on the same diffusion, and
    the pairs interdigitated symmetric about the centre. The main gates are
    joined to IN at the top of the reference cascode, and CASB is the cascode
    gate. current_ma is the output current that the wiring is sized for.
    """
    kind, width, gate = finger_sizes(device, w, l)
    ratio = count("ratio", ratio, 1)
    units = count("units", units, 1)
    dummies = count("dummies", dummies, 1)
    current(current_ma)
    order = mirror_order(units, ratio)

    row = Stack(kind, width, gate, order, {"out": ("XO", "OUT"), "ref": ("XR", "IN")}, dummies)
    unit_ma = current_ma / (units * ratio)
    row.stripes.hold(current_ma, 1 / (units * ratio))
    tap = "n" if kind.polarity == "p" else "p"
    core = Cell(f"{name}_core", ["IN", "OUT", "CASB", "S", "B"])
    gate_lines = row.draw_gates(core)

    # IN lowest, so that its jumper to the gate line crosses no other line
    line = width_for(current_ma, "Metal3", rule("M3.a"))
    kelvin = rule("M3.a")
    row.place_lines({"OUT": line, "XO": kelvin, "XR": kelvin, "IN": line})
    metal2_width = row.stripes.metal2_for(unit_ma)

    # source strap in Metal2 below the gate line
    total_ma = current_ma * (1 + 1 / ratio)
    band = width_for(total_ma, "Metal2", rule("M2.a"))
    source_high = min(row.column_low, gate_lines["G"].bottom) - rule("M2.b")
    left, right = row.column_centre(0) - metal2_width // 2, row.column_centre(row.gates) + metal2_width // 2
    strap = core.box("Metal2", left, source_high - band, right, source_high)
    row.draw_stripes(core, {"S": (strap.bottom, strap.top)}, metal2_width)
    lines = row.draw_lines(core)

    # IN to the gate line, past the left end of the row
    jumper_right = left - rule("M2.b")
    jumper_left = jumper_right - PAD
    gate_line = gate_lines["G"]
    pad_low = grid_down((gate_line.bottom + gate_line.top - PAD) // 2)
    core.box("Metal3", jumper_left, lines["IN"].bottom, lines["IN"].left, lines["IN"].top)
    core.box("Metal3", jumper_left, pad_low, jumper_right, lines["IN"].top)
    core.box("Metal2", jumper_left, pad_low, jumper_right, pad_low + PAD)
    core.box("Metal1", jumper_left, gate_line.bottom, gate_line.left, gate_line.top)
    corner = (PAD - VIA) // 2
    for via in ("Via1", "Via2"):
        core.box(via, jumper_left + corner, pad_low + corner, jumper_left + corner + VIA, pad_low + corner + VIA)
    outline = row.draw_wells(core)

    core.add_pin("IN", "signal", "Metal3", lines["IN"])
    core.add_pin("OUT", "signal", "Metal3", lines["OUT"])
    core.add_pin("CASB", "signal", "Metal1", gate_lines["GC"])
    core.add_pin("S", "signal", "Metal2", strap)
    core.add_pin("B", "bulk", "NWell" if kind.polarity == "p" else "substrate", outline)

    sizes = dict(l=um(gate), m=1)
    references, outputs = 2 * units, 2 * units * ratio
    core.subckt.device("M1", ["XR", "IN", "S", "B"], device, w=um(width * references), ng=references, **sizes)
    core.subckt.device("M2", ["IN", "CASB", "XR", "B"], device, w=um(width * references), ng=references, **sizes)
    core.subckt.device("M3", ["XO", "IN", "S", "B"], device, w=um(width * outputs), ng=outputs, **sizes)
    core.subckt.device("M4", ["OUT", "CASB", "XO", "B"], device, w=um(width * outputs), ng=outputs, **sizes)

    cell = guard_ring(core, tap, name=name)
    cell.mirror = dict(order=order, ratio=ratio, units=units, current_ma=current_ma)
    return cell
