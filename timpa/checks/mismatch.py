import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

# the mismatch row's 3 sigma must lie within this factor of the hand calculation
FACTOR = 1.5
# fewer samples than this say too little about a sigma
LEAST_SAMPLES = 10
LIBRARIES = {"hv": "sg13g2_moshv_mismatch.lib", "lv": "sg13g2_moslv_mismatch.lib"}
MODEL = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
FIGURE = re.compile(r"^vos_signed_mv_(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class InputError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot be read ({error})") from None


def avt_mv_um(model, pdk_root=None):
    """The kit's threshold mismatch of one device, in mV um: sigma of VT is this over the root of W L."""
    found = MODEL.match(model)
    if not found:
        raise InputError(f"{model} is not a MOS device of ihp-sg13g2")
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/models" / LIBRARIES[found.group(1)]
    name = f"sg13g2_{found.group(1)}_{found.group(2)}_delvto_mm"
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", read(path), re.MULTILINE)
    if len(values) != 1:
        raise InputError(f"{path}: {name} is given {len(values)} times, not once")
    try:
        volt_um = float(values[0])
    except ValueError:
        raise InputError(f"{path}: {name} = {values[0]} is not a number") from None
    if not 0 < volt_um < 1:
        raise InputError(f"{path}: {name} = {values[0]} is not a mismatch in V um")
    return 1000 * volt_um


def subcircuits(text):
    found, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is None:
            raise InputError(f"line {number} lies outside a subcircuit: {line}")
        else:
            found[current][1].append(words)
    return found


def length_um(text):
    found = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)u", text)
    if not found:
        raise InputError(f"{text} is not a length in um")
    return float(found.group(1))


def devices(subckts, name, nets):
    """Every kit device under subcircuit name, as (model, port nets, sizes), its nets mapped to the top ports."""
    if name not in subckts:
        raise InputError(f"no subcircuit {name}")
    ports, lines = subckts[name]
    mapping = dict(zip(ports, nets))
    found = []
    for words in lines:
        plain = [word for word in words if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        wired = [mapping.get(net, f"{name}/{net}") for net in plain[1:-1]]
        if MODEL.match(plain[-1]):
            found.append((plain[-1], wired, sizes))
        else:
            found += devices(subckts, plain[-1], wired)
    return found


def pair_sigma_mv(netlist, cell, pdk_root=None):
    """Hand sigma of a pair's offset in mV, from A_VT over the root of W L for each side, and the sides' units.

    Returns the sigma and, for each side, its area in um2 and its unit count (two fingers a unit).
    """
    subckts = subcircuits(read(netlist))
    sides = {"DA": [], "DB": []}
    ports = subckts[cell][0] if cell in subckts else []
    for model, nets, sizes in devices(subckts, cell, ports):
        if nets[0] in sides:
            sides[nets[0]].append((model, sizes))
    variance, drawn = 0.0, {}
    for side, found in sides.items():
        if not found:
            raise InputError(f"{netlist}: no device of {cell} has its drain on {side}")
        models = {model for model, _ in found}
        if len(models) != 1:
            raise InputError(f"{netlist}: {side} of {cell} mixes {', '.join(sorted(models))}")
        try:
            lengths = {length_um(sizes["l"]) for _, sizes in found}
            area = sum(length_um(sizes["w"]) * length_um(sizes["l"]) for _, sizes in found)
            fingers = sum(int(sizes["ng"]) for _, sizes in found)
        except (KeyError, ValueError) as error:
            raise InputError(f"{netlist}: a device of {cell} lacks a size ({error})") from None
        if len(lengths) != 1:
            raise InputError(f"{netlist}: {side} of {cell} has more than one gate length")
        if fingers % 2:
            raise InputError(f"{netlist}: {side} of {cell} has {fingers} fingers, not whole units of two")
        avt = avt_mv_um(models.pop(), pdk_root)
        # a unit's sigma over the root of the unit count, which is A_VT over the root of the side's area
        units = fingers // 2
        side_sigma = avt / math.sqrt(area / units) / math.sqrt(units)
        variance += side_sigma ** 2
        drawn[side] = (area, units)
    return math.sqrt(variance), drawn


def instances(deck):
    """Tags and cells of the pairs in a bench deck, from its X lines."""
    found = {}
    for line in read(deck).splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found[words[0][1:]] = words[-1]
    if not found:
        raise InputError(f"{deck}: no instance")
    return found


def samples(runs, tags):
    """The signed offset of each tag in every mismatch sample under runs."""
    folders = sorted(Path(runs).glob("*_sample_*"))
    if len(folders) < LEAST_SAMPLES:
        raise InputError(f"{runs}: {len(folders)} mismatch samples, fewer than {LEAST_SAMPLES}")
    values = {tag: [] for tag in tags}
    for folder in folders:
        printed = {}
        for tag, text in FIGURE.findall(read(folder / "run.log")):
            try:
                printed[tag] = float(text)
            except ValueError:
                raise InputError(f"{folder}: vos_signed_mv_{tag} = {text} is not a number") from None
            if not math.isfinite(printed[tag]):
                raise InputError(f"{folder}: vos_signed_mv_{tag} = {text} is not a finite number")
        for tag in tags:
            if tag not in printed:
                raise InputError(f"{folder}: no vos_signed_mv_{tag}")
            values[tag].append(printed[tag])
    return values


def compare(deck, runs, netlists, pdk_root=None):
    """Each pair's 3 sigma over the samples against the hand calculation. Returns (tag, cell, hand, measured, drawn)."""
    pairs = instances(deck)
    measured = samples(runs, pairs)
    rows = []
    for tag, cell in pairs.items():
        sigma, drawn = pair_sigma_mv(Path(netlists) / f"{cell}.spice", cell, pdk_root)
        rows.append((tag, cell, 3 * sigma, 3 * statistics.stdev(measured[tag]), drawn))
    return rows


def within(hand, measured):
    return hand / FACTOR <= measured <= hand * FACTOR


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m timpa.checks.mismatch",
                                     description="Pair offsets under mismatch against A_VT over the root of W L.")
    parser.add_argument("deck", help="the pair bench, which names each pair's tag and cell")
    parser.add_argument("runs", help="the bench's run folders, one for each mismatch sample")
    parser.add_argument("netlists", help="the folder of the pairs' schematic netlists")
    options = parser.parse_args(arguments)
    try:
        rows = compare(options.deck, options.runs, options.netlists)
    except InputError as error:
        print(f"MISMATCH FAIL: {error}")
        return 1
    failed = 0
    for tag, cell, hand, measured, drawn in rows:
        units = ", ".join(f"{side} {area:g} um2 in {count} units" for side, (area, count) in drawn.items())
        verdict = "within" if within(hand, measured) else "outside"
        failed += verdict == "outside"
        print(f"{cell} ({tag}): 3 sigma {measured:.4g} mV over the samples, {hand:.4g} mV by hand ({units}), "
              f"ratio {measured / hand:.3f}, {verdict} a factor of {FACTOR}")
    if failed:
        print(f"MISMATCH FAIL: {failed} pairs")
        return 1
    print("MISMATCH PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
