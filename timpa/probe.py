"""Copies of a hierarchical SPICE netlist with a net broken for a probe."""


class ProbeError(Exception):
    pass


def _body(lines, subckt):
    """The index of the .subckt line of subckt and of the .ends line after it."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt"
              and len(line.split()) > 1 and line.split()[1].lower() == subckt.lower()]
    if not starts:
        raise ProbeError(f"no subcircuit {subckt} in the netlist")
    if len(starts) > 1:
        raise ProbeError(f"subcircuit {subckt} is defined twice")
    for index in range(starts[0] + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return starts[0], index
    raise ProbeError(f"subcircuit {subckt} has no .ends")


def split_net(text, subckt, net, instances, new_net):
    """The netlist with each of instances in subckt joined to new_net in place of net.

    Only the instances' connections change, so the rest of the net keeps its name and new_net is left for
    the probe to join to it.
    """
    lines = text.splitlines()
    start, end = _body(lines, subckt)
    ports = lines[start].split()[2:]
    if new_net in ports or any(new_net in line.split()[1:] for line in lines[start + 1:end]):
        raise ProbeError(f"{subckt}: net {new_net} already exists")
    wanted = {name.lower(): name for name in instances}
    found = set()
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or words[0].lower() not in wanted:
            continue
        nodes = [position for position, word in enumerate(words[1:-1], 1) if "=" not in word]
        hits = [position for position in nodes if words[position] == net]
        if not hits:
            raise ProbeError(f"{subckt}: instance {words[0]} is not on net {net}")
        for position in hits:
            words[position] = new_net
        lines[index] = " ".join(words)
        found.add(words[0].lower())
    missing = [wanted[name] for name in wanted if name not in found]
    if missing:
        raise ProbeError(f"{subckt}: no instance {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def insert(text, subckt, elements):
    """The netlist with element lines added at the end of subckt."""
    lines = text.splitlines()
    _, end = _body(lines, subckt)
    return "\n".join(lines[:end] + list(elements) + lines[end:]) + "\n"


# probe points of the linamp schematic
XOVER = "linamp_xover"
# everything that Q drives: the injection copies and the integrating stage's input
INJECTION = ("XMXP", "XMXN", "XPAIRI")
TOP = "linamp"
DRIVERS = ("XDRVP", "XDRVN")
# the copies that the integrating stage drives
INTEGRATED = ("XMXPR", "XMXNR")
SENSE = "linamp_sense"
# each sense regulator's pass gate, and the pair and load that drive it
PASS_GATES = {"p": ("AP", ("XPAIRP", "XMLP2")), "n": ("AN", ("XPAIRN", "XMLN2"))}


def minor_tian(text):
    """linamp with every gate on Q moved to QI and a Tian probe between XOVER's Q diode and QI."""
    text = split_net(text, XOVER, "Q", INJECTION, "QI")
    return insert(text, XOVER, ["Vminor QI Q dc 0 ac 0", "Iminor 0 Q dc 0 ac 0"])


def sense_tian(text, side):
    """linamp with a Tian probe between one sense regulator's amplifier, on REG, and its pass gate.

    The pass gate keeps its net (AP or AN), and the pair and the load that drive it move to REG.
    """
    if side not in PASS_GATES:
        raise ProbeError(f"no sense regulator on side {side!r} (p or n)")
    gate, drivers = PASS_GATES[side]
    text = split_net(text, SENSE, gate, drivers, "REG")
    return insert(text, SENSE, [f"Vsense {gate} REG dc 0 ac 0", "Isense 0 REG dc 0 ac 0"])


def driver_inputs(text):
    """linamp with each driver's E input behind a source of its own, and the minor loop held at AC.

    QI follows Q, and II the integrating stage's output I, each through 1 GH for the operating point, and each
    is held by 1 F above a few millihertz, so the drivers' gates answer their inputs alone. I must be held as
    well as Q, because the gate-drain capacitance of the copies that it drives moves it when the drivers' inputs
    move.
    """
    text = split_net(text, XOVER, "Q", INJECTION, "QI")
    text = split_net(text, XOVER, "I", INTEGRATED, "II")
    text = insert(text, XOVER, ["Lfreeze Q QI 1e9", "Cfreeze QI VSS 1", "Lhold I II 1e9", "Chold II VSS 1"])
    text = split_net(text, TOP, "E", ["XDRVP"], "EP")
    text = split_net(text, TOP, "E", ["XDRVN"], "EN")
    return insert(text, TOP, ["Vdrivep EP E dc 0 ac 0", "Vdriven EN E dc 0 ac 0"])
