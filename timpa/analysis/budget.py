import fnmatch
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from timpa import spice
from timpa.analysis.schematic import DEFAULTS

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/linamp/linamp.spice"
BENCH = ROOT / "benches/linamp/untrimmed.sp"
# the [spice] options of the linamp sign-off
OPTIONS = ".option rshunt=1e8 method=gear"
FIGURE = "icross_ma"
TOP = "linamp"
FACTOR = 1.5

DAC = "DAC units and switches"

# matched groups of the crossover path, by BLOCK.PART of the linamp schematic; every other part falls in REST
GROUPS = [
    ("sense devices", ["POWER.MP", "POWER.MN"]),
    ("sense regulators", ["SENSE.PAIR*", "SENSE.ML*", "SENSE.MPASS*", "SENSE.MT*", "SENSE.MF*"]),
    ("receiving diodes and copies", ["SENSE.MRP", "SENSE.MRN", "XOVER.MAC", "XOVER.MBC"]),
    ("XOVER diodes and copies", ["XOVER.MPA", "XOVER.MNB", "XOVER.MA1", "XOVER.MB1", "XOVER.MD1", "XOVER.MA2",
                                 "XOVER.MD2", "XOVER.MQ", "XOVER.MQR"]),
    ("XOVER clips", ["XOVER.MCL*", "XOVER.MPAR", "XOVER.MNBR"]),
    ("XOVER injection copies", ["XOVER.MXP", "XOVER.MXN"]),
    ("XOVER integrating stage and its copies", ["XOVER.MIT", "XOVER.PAIRI", "XOVER.MLI*", "XOVER.MXPR", "XOVER.MXNR"]),
    ("20 uA bias against its replica", ["XOVER.MIB", "XOVER.MIBR"]),
    (DAC, ["DAC.*", "BIAS.MN0", "BIAS.MS0"]),
    ("DRVP pair", ["DRVP.PAIR"]),
    ("DRVP push mirror", ["DRVP.PUSH"]),
    ("DRVP turn-around mirror", ["DRVP.TURN"]),
    ("DRVP pull mirror", ["DRVP.PULL"]),
    ("DRVN pair", ["DRVN.PAIR"]),
    ("DRVN push mirror", ["DRVN.PUSH"]),
    ("DRVN turn-around mirror", ["DRVN.TURN"]),
    ("DRVN pull mirror", ["DRVN.PULL"]),
    ("drivers' tails", ["DRVP.MT", "DRVN.MT"]),
    ("IMON mirror", ["IMON.*"]),
    ("bias generation", ["BIAS.MN[1-7]", "BIAS.MS1", "BIAS.MP*", "BIAS.R*"]),
    ("error amplifier", ["EA.*"]),
]
REST = "every other part"

KIT = ("sg13_", "rppd")


class BudgetError(Exception):
    pass


def _subckts(text):
    """Each subcircuit's name, ports and body lines, in the order of the netlist."""
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BudgetError(f"subcircuit {words[1]} starts inside {current}")
            current = words[1]
            if current in found:
                raise BudgetError(f"subcircuit {current} is defined twice")
            found[current] = {"ports": words[2:], "lines": []}
        elif keyword == ".ends":
            if current is None:
                raise BudgetError(f"{line.strip()!r} ends no subcircuit")
            current = None
        elif current is not None:
            found[current]["lines"].append(words)
    if current is not None:
        raise BudgetError(f"subcircuit {current} has no .ends")
    return found


def parts(text):
    """BLOCK.PART for every part that a block of the linamp subcircuit places, in netlist order."""
    subckts = _subckts(text)
    if TOP not in subckts:
        raise BudgetError(f"no subcircuit {TOP} in the netlist")
    found = []
    for words in subckts[TOP]["lines"]:
        block = words[-1]
        if block not in subckts:
            raise BudgetError(f"{TOP}: instance {words[0]} of undefined {block}")
        for part in subckts[block]["lines"]:
            if not part[0].upper().startswith("X"):
                raise BudgetError(f"{block}: {part[0]} is not a part instance")
            found.append(f"{words[0][1:]}.{part[0][1:]}")
    return found


def assign(names, groups=GROUPS):
    """The group of each part; a part matched twice or a pattern that matches nothing is refused."""
    owner = {}
    for group, patterns in groups:
        if group == REST:
            raise BudgetError(f"'{REST}' is kept for the parts that no group takes")
        for pattern in patterns:
            matched = [name for name in names if fnmatch.fnmatchcase(name, pattern)]
            if not matched:
                raise BudgetError(f"group {group!r}: {pattern} matches no part")
            for name in matched:
                if owner.get(name, group) != group:
                    raise BudgetError(f"{name} is in both {owner[name]!r} and {group!r}")
                owner[name] = group
    return {name: owner.get(name, REST) for name in names}


def masked(text, drawing):
    """The netlist with the kit's mismatch switched off (mm_ok=0) in every part outside drawing.

    Each part cell takes a parameter mm that its devices pass to mm_ok, and each block sets it per part,
    because a part cell is shared between blocks. Capacitors keep their draw, which moves no DC figure.
    """
    subckts = _subckts(text)
    names = parts(text)
    unknown = sorted(set(drawing) - set(names))
    if unknown:
        raise BudgetError(f"no part {', '.join(unknown)} in the netlist")
    blocks = {words[-1]: words[0][1:] for words in subckts[TOP]["lines"]}
    lines = []
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            if current not in blocks and current != TOP:
                line = f"{line} mm=0"
        elif words and words[0].lower() == ".ends":
            current = None
        elif words and current is not None and current != TOP and words[0].upper().startswith("X"):
            value = "{mm}"
            if current in blocks:
                value = "1" if f"{blocks[current]}.{words[0][1:]}" in drawing else "0"
            if words[-1] in subckts:
                line = f"{line} mm={value}"
            elif next((word for word in words if word.startswith(KIT)), None):
                line = f"{line} mm_ok={value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(netlist, seed, mismatch=True):
    """The untrimmed bench at tt, 27 C on netlist, at one mismatch seed."""
    title, body = BENCH.read_text().split("\n", 1)
    head = spice.header("tt", 27, mismatch=mismatch, seed=seed)
    return "\n".join([title, head, OPTIONS, f".include {Path(netlist).resolve()}", body])


def simulate(netlist, folder, seed, mismatch=True):
    return spice.run(deck(netlist, seed, mismatch), folder, [FIGURE])[FIGURE]


# the DAC at code 16: IREF's diode and the two output groups that conduct, with the units of each
DAC_DEVICES = {"reference": ("xbias.xmn0.xm1", 15), "base": ("xdac.xmbase.xm1", 15), "bit4": ("xdac.xmbit4.xm1", 16)}
DAC_UNIT_UM2 = 2 * 4
# the kit's HV NMOS mismatch: threshold in V um and relative mobility in um, each over the root of the area
A_VT = 7.0e-3
A_MOBILITY = 5.0e-3


def dac_deck(netlist, code):
    """The untrimmed bench without mismatch at code, printing the DAC devices' gm and current."""
    text = deck(netlist, 1, mismatch=False)
    if text.count(DEFAULTS) != 1 or text.count(".endc") != 1:
        raise BudgetError(f"{BENCH}: expected one line of defaults and one .endc")
    text = text.replace(DEFAULTS, f".param vout=1.65 iout=0 code={code}")
    lines = []
    for role, (path, _) in DAC_DEVICES.items():
        for quantity in ("gm", "ids"):
            lines += [f"let {role}_{quantity} = @n.xdut.{path}.nsg13_hv_nmos[{quantity}]", f"print {role}_{quantity}"]
    return text.replace(".endc", "\n".join(lines + [".endc"]))


def dac_names():
    return [FIGURE] + [f"{role}_{quantity}" for role in DAC_DEVICES for quantity in ("gm", "ids")]


def dac_hand(mid, step):
    """The DAC group's sigma of crossover current by hand from the kit's coefficients, in mA.

    mid and step are the nominal runs at codes 16 and 17. The reference diode's draw moves every output alike,
    and each output group's threshold and mobility draws move its own share of the reference current. The
    crossover current follows the reference current with the slope that the two codes give.
    """
    def area(role):
        return DAC_DEVICES[role][1] * DAC_UNIT_UM2

    units = sum(DAC_DEVICES[role][1] for role in ("base", "bit4"))
    threshold = (A_VT / math.sqrt(area("reference"))) ** 2
    mobility = (A_MOBILITY / math.sqrt(area("reference"))) ** 2
    for role in ("base", "bit4"):
        share = DAC_DEVICES[role][1] / units
        threshold += (share * A_VT / math.sqrt(area(role))) ** 2
        mobility += (share * A_MOBILITY / math.sqrt(area(role))) ** 2
    if mid["base_ids"] == 0:
        raise BudgetError("the DAC's base group carries no current")
    slope = abs(mid["base_gm"] / mid["base_ids"])
    relative = math.sqrt(slope ** 2 * threshold + mobility)
    reference_ma = (abs(mid["base_ids"]) + abs(mid["bit4_ids"])) * 1e3
    per_unit = (step[FIGURE] - mid[FIGURE]) / (reference_ma / units)
    return abs(per_unit) * reference_ma * relative


def sample(folder, text, groups=GROUPS, samples=30, workers=6, run=simulate, hand_runs=True):
    """The crossover current at the nominal point, over the full draw and over each group drawing alone."""
    if samples < 2:
        raise BudgetError("a sigma needs at least two samples")
    folder = Path(folder)
    names = parts(text)
    owner = assign(names, groups)
    order = [group for group, _ in groups] + ([REST] if REST in owner.values() else [])
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {"full": folder / "full.spice"}
    netlists["full"].write_text(text)
    for index, group in enumerate(order):
        path = folder / f"group{index}.spice"
        path.write_text(masked(text, {name for name in names if owner[name] == group}))
        netlists[group] = path
    jobs = [("nominal", 1, False)] + [(key, seed, True) for key in ["full", *order]
                                      for seed in range(1, samples + 1)]

    def one(job):
        key, seed, mismatch = job
        path = netlists["full" if key == "nominal" else key]
        label = "nominal" if key == "nominal" else f"{path.stem}_{seed}"
        return run(path, folder / label, seed, mismatch)

    def hand(code):
        return spice.run(dac_deck(netlists["full"], code), folder / f"dac_{code}", dac_names())

    with ThreadPoolExecutor(workers) as pool:
        values = list(pool.map(one, jobs))
        codes = list(pool.map(hand, (16, 17))) if hand_runs else []
    result = {"nominal": values[0], "full": [], "groups": {group: [] for group in order}}
    for (key, _, _), value in zip(jobs[1:], values[1:]):
        (result["full"] if key == "full" else result["groups"][key]).append(value)
    result["members"] = {group: [name for name in names if owner[name] == group] for group in order}
    if codes:
        result["dac_hand"] = dac_hand(*codes)
    return result


def summary(result):
    """Each group's mean and sigma, largest sigma first, with their root-sum-square and the full run's sigma."""
    rows = [(group, statistics.mean(values), statistics.stdev(values)) for group, values in result["groups"].items()]
    rows.sort(key=lambda row: (-row[2], row[0]))
    rss = math.sqrt(sum(sigma ** 2 for _, _, sigma in rows))
    full = statistics.stdev(result["full"])
    return rows, rss, full


def agrees(rss, full, factor=FACTOR):
    if rss <= 0 or full <= 0:
        return False
    return max(rss, full) / min(rss, full) <= factor


def document(result, command):
    rows, rss, full = summary(result)
    samples = len(result["full"])
    mean = statistics.mean(result["full"])
    lines = [f".. generated by {command}; edit the generator or its inputs, not this file", ""]
    verdict = "within" if agrees(rss, full) else "outside"
    lines += [
        f"At tt, 27 C, 1.65 V, zero OUT current and code 16 the crossover current is {result['nominal']:.3f} mA "
        f"without mismatch. Over {samples} samples of the full draw its mean is {mean:.3f} mA and its sigma "
        f"{full:.3f} mA ({100 * full / mean:.1f} % of the mean). Each row below draws mismatch in its group alone, "
        f"with the kit's mm_ok set to 0 on every other part, at the same {samples} seeds. The root-sum-square of "
        f"the groups is {rss:.3f} mA, {rss / full:.2f} times the full draw's sigma, which is {verdict} the factor "
        f"of {FACTOR:g} that the budget must meet.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Group",
        "     - Parts",
        "     - Mean (mA)",
        "     - Sigma (mA)",
        "     - Share of variance",
    ]
    for group, value, sigma in rows:
        share = sigma ** 2 / rss ** 2 if rss > 0 else 0
        members = ", ".join(result["members"][group]) if group != REST else f"{len(result['members'][group])} parts"
        lines += [f"   * - {group}", f"     - {members}", f"     - {value:.3f}", f"     - {sigma:.3f}",
                  f"     - {100 * share:.1f} %"]
    lines += ["   * - root-sum-square", "     -", "     -", f"     - {rss:.3f}", "     -",
              "   * - full draw", "     - every part", f"     - {mean:.3f}", f"     - {full:.3f}", "     -", ""]
    if "dac_hand" in result:
        sampled = dict((group, sigma) for group, _, sigma in rows)[DAC]
        lines += [f"By hand, from the kit's coefficients ({A_VT * 1e3:g} mV um of threshold and "
                  f"{A_MOBILITY * 1e2:g} % um of mobility over the root of the area), the DAC units' gm over "
                  f"current and the crossover current's slope between codes 16 and 17, the DAC group's sigma is "
                  f"{result['dac_hand']:.4f} mA, against {sampled:.4f} mA sampled.", ""]
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m timpa.analysis.budget",
                                     description="The crossover current's error budget by matched group.")
    parser.add_argument("netlist", help="the linamp schematic netlist")
    parser.add_argument("folder", help="a folder for the runs, whose earlier runs are written over")
    parser.add_argument("output", help="the reStructuredText fragment to write")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--workers", type=int, default=6)
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
        result = sample(arguments.folder, text, samples=arguments.samples, workers=arguments.workers)
    except (OSError, BudgetError, spice.SpiceError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    command = f"python3 -m timpa.analysis.budget {arguments.netlist} {arguments.folder} {arguments.output}"
    if arguments.samples != 30:
        command += f" --samples {arguments.samples}"
    Path(arguments.output).write_text(document(result, command))
    rows, rss, full = summary(result)
    for group, value, sigma in rows:
        print(f"{sigma:8.4f} mA  {group}")
    print(f"root-sum-square {rss:.4f} mA, full draw {full:.4f} mA")
    return 0 if agrees(rss, full) else 1


if __name__ == "__main__":
    raise SystemExit(main())
