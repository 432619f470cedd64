import argparse
import math
import re
import sys
from pathlib import Path

from timpa.checks.mismatch import InputError, instances, length_um, read, subcircuits

# a section's extracted figure must lie within this share of the hand figure
TOLERANCE = 0.03
# SG13G2 Process Specification Rev. 1.2, Section 2.8 (RSRPPD, RCRPPD) and Section 2.12 (CMIMA, CMIMP)
RPPD_OHM_SQUARE = 260.0
RPPD_HEAD_OHM_UM = 35.0
CMIM_FF_UM2 = 1.5
CMIM_FF_UM = 0.04
# the run at the typical corner and room temperature, where the hand figures hold
RUN = "tt_temp_27"
KINDS = {"rppd": ("r_ohm", "ohm"), "cap_cmim": ("c_ff", "fF")}


def hand(model, sizes):
    """A unit's resistance (ohm) or capacitance (fF) by hand from its w and l."""
    width, length = length_um(sizes["w"]), length_um(sizes["l"])
    if model == "rppd":
        return RPPD_OHM_SQUARE * length / width + 2 * RPPD_HEAD_OHM_UM / width
    return CMIM_FF_UM2 * width * length + CMIM_FF_UM * 2 * (width + length)


def sections(netlist, cell):
    """Each section of an array with its kind, unit count and the hand figure of one unit.

    A unit belongs to the section of its first net (P or M and the letter, or
    the letter and a number inside a series string); dummies, whose nets are
    one, are left out.
    """
    subckts = subcircuits(read(netlist))
    if cell not in subckts:
        raise InputError(f"{netlist}: no subcircuit {cell}")
    found = {}
    pending = [(cell, {})]
    while pending:
        name, mapping = pending.pop()
        ports, lines = subckts[name]
        for words in lines:
            plain = [word for word in words if "=" not in word]
            nets = [mapping.get(net, net) for net in plain[1:-1]]
            if plain[-1] in subckts:
                pending.append((plain[-1], dict(zip(subckts[plain[-1]][0], nets))))
                continue
            if plain[-1] not in KINDS:
                raise InputError(f"{netlist}: {plain[0]} of {cell} is a {plain[-1]}, not an rppd or cap_cmim")
            if nets[0] == nets[1]:
                continue
            named = re.fullmatch(r"[PM]([A-Z])|([A-Z])_\d+", nets[0])
            if not named:
                raise InputError(f"{netlist}: {plain[0]} of {cell} starts on {nets[0]}, which names no section")
            section = named.group(1) or named.group(2)
            try:
                unit = hand(plain[-1], dict(word.split("=", 1) for word in words if "=" in word))
            except KeyError as error:
                raise InputError(f"{netlist}: {plain[0]} of {cell} has no {error}") from None
            kind, count, first = found.get(section, (plain[-1], 0, unit))
            if kind != plain[-1] or not math.isclose(first, unit):
                raise InputError(f"{netlist}: section {section} of {cell} mixes units")
            found[section] = (kind, count + 1, unit)
    if not found:
        raise InputError(f"{netlist}: {cell} has no section")
    return found


def measured(log, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", read(log), re.MULTILINE)
    if len(values) != 1:
        raise InputError(f"{log}: {name} is printed {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise InputError(f"{log}: {name} = {values[0]} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise InputError(f"{log}: {name} = {values[0]} is not a positive figure")
    return value


def compare(deck, runs, netlists, cell):
    """Each section's figure from the bench run against the hand figure: (section, unit, hand, measured)."""
    tags = [tag for tag, name in instances(deck).items() if name == cell]
    if len(tags) != 1:
        raise InputError(f"{deck}: {cell} is instantiated {len(tags)} times, not once")
    log = Path(runs) / RUN / "run.log"
    rows = []
    for section, (kind, count, unit) in sorted(sections(Path(netlists) / f"{cell}.spice", cell).items()):
        prefix, symbol = KINDS[kind]
        rows.append((section, symbol, count * unit, measured(log, f"{prefix}_{section.lower()}_{tags[0]}")))
    return rows


def within(hand_value, measured_value):
    return abs(measured_value / hand_value - 1) <= TOLERANCE


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m timpa.checks.passives",
                                     description="Section resistance or capacitance of a passive array against the hand figure.")
    parser.add_argument("deck", help="the rppd or cmim bench, which names each array's tag and cell")
    parser.add_argument("runs", help="the bench's run folders")
    parser.add_argument("netlists", help="the folder of the arrays' schematic netlists")
    parser.add_argument("cell", help="the array to compare")
    options = parser.parse_args(arguments)
    try:
        rows = compare(options.deck, options.runs, options.netlists, options.cell)
    except InputError as error:
        print(f"PASSIVES FAIL: {error}")
        return 1
    failed = 0
    for section, symbol, hand_value, measured_value in rows:
        verdict = "within" if within(hand_value, measured_value) else "outside"
        failed += verdict == "outside"
        print(f"{options.cell} section {section}: {measured_value:.6g} {symbol} at {RUN}, {hand_value:.6g} {symbol} by hand, "
              f"{100 * (measured_value / hand_value - 1):+.2f} %, {verdict} {100 * TOLERANCE:g} %")
    if failed:
        print(f"PASSIVES FAIL: {failed} sections of {options.cell}")
        return 1
    print("PASSIVES PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
