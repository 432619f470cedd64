import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
RESULT = re.compile(r"^worst_volt\s*=\s*(\S+)\s*$", re.MULTILINE)


class InputError(Exception):
    pass


def piece_of(node, net):
    """Whether a node of an extracted netlist is a piece of net (the port itself or NET__...)."""
    return node == net or node.startswith(net + "__")


def network(text, net, gates):
    """The resistors within net, and the nodes of net where a device gated by one of gates has its source or drain."""
    resistors, feeds, devices = [], set(), 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] in "*.Cc":
            continue
        if words[0][0] in "Rr":
            if len(words) < 4:
                raise InputError(f"line {number}: a resistor needs two nodes and a value: {line}")
            ends = words[1:3]
            if all(piece_of(node, net) for node in ends):
                resistors.append((*ends, words[3]))
            elif any(piece_of(node, net) for node in ends):
                raise InputError(f"line {number}: a resistor joins {net} to another net: {line}")
        elif words[0][0] in "Xx":
            plain = [word for word in words if "=" not in word]
            if plain[-1] not in MODELS:
                continue
            if len(plain) != 6:
                raise InputError(f"line {number}: a transistor needs four nodes: {line}")
            devices += 1
            drain, gate, source = plain[1:4]
            if any(piece_of(gate, name) for name in gates):
                feeds.update(node for node in (drain, source) if piece_of(node, net))
        else:
            raise InputError(f"line {number}: not a resistor, capacitor or transistor: {line}")
    if not devices:
        raise InputError("no transistor of the kit in the netlist")
    if not resistors:
        raise InputError(f"no resistor within net {net}")
    if not feeds:
        raise InputError(f"no device gated by {', '.join(gates)} has its source or drain on {net}")
    nodes = {node for resistor in resistors for node in resistor[:2]}
    if net not in nodes:
        raise InputError(f"the port {net} is not a node of its resistors")
    missing = sorted(feeds - nodes - {net})
    if missing:
        raise InputError(f"{len(missing)} device nodes of {net} lie off its resistors, such as {missing[0]}")
    joined = reached(net, resistors)
    apart = sorted(feeds - joined)
    if apart:
        raise InputError(f"{len(apart)} device nodes of {net} are not joined to the port, such as {apart[0]}")
    return resistors, sorted(feeds)


def reached(port, resistors):
    """The nodes that resistors join to the port."""
    neighbours = {}
    for a, b, _ in resistors:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    found, waiting = {port}, [port]
    while waiting:
        for node in neighbours.get(waiting.pop(), ()):
            if node not in found:
                found.add(node)
                waiting.append(node)
    return found


def deck(net, resistors, feeds):
    """An ngspice deck that feeds 1 A spread evenly over the device nodes and prints the worst node voltage."""
    lines = [f"wiring of {net} from its port to its devices"]
    lines += [f"R{index} {a} {b} {value}" for index, (a, b, value) in enumerate(resistors)]
    lines.append(f"Vport {net} 0 0")
    lines += [f"I{index} 0 {node} {1 / len(feeds)!r}" for index, node in enumerate(feeds)]
    lines += [".control", "op", f"let worst_volt = v({feeds[0]})"]
    for node in feeds[1:]:
        lines += [f"if v({node}) > worst_volt", f"  let worst_volt = v({node})", "end"]
    lines += ["print worst_volt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def wiring_ohm(path, net, gates):
    """Resistance from the port net to its farthest device node in an extracted netlist, solved by ngspice."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None
    resistors, feeds = network(text, net, gates)
    with tempfile.TemporaryDirectory() as folder:
        run = Path(folder) / "wiring.sp"
        run.write_text(deck(net, resistors, feeds))
        try:
            done = subprocess.run(["ngspice", "-b", str(run)], capture_output=True, text=True, cwd=folder)
        except OSError as error:
            raise InputError(f"ngspice did not run ({error})") from None
    found = RESULT.findall(done.stdout)
    if done.returncode or len(found) != 1 or re.search(r"^Error", done.stdout + done.stderr, re.MULTILINE):
        raise InputError(f"ngspice failed on the network of {net}: {(done.stderr or done.stdout).strip()[-300:]}")
    return float(found[0])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m timpa.checks.wiring",
                                     description="Resistance from a port to its devices in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("net", help="the port, such as S")
    parser.add_argument("gates", nargs="+", help="gate nets of the devices that the port feeds, such as G")
    options = parser.parse_args(arguments)
    try:
        ohm = wiring_ohm(options.netlist, options.net, options.gates)
    except InputError as error:
        print(f"{options.netlist}: {error}")
        return 1
    print(f"wiring_ohm = {ohm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
