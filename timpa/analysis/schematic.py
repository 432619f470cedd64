import math
from pathlib import Path

from timpa import probe, spice
from timpa.analysis import nested
from timpa.analysis.grid import IOUTS, VOUTS, shares

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build/linamp/linamp.spice"
BENCHES = ROOT / "benches/linamp"
DEFAULTS = ".param vout=1.65 iout=0 code=16"

# the convergence shunt of the linamp sign-off's [spice] options, which every node of the model carries too
OPTIONS = ".option rshunt=1e8"
SHUNT = 1e-8

# the driver bench's OUT must sit within this of vout, or its operating point is not the follower's
SETTLED = 0.02

# the XOVER injection copies over its diode, times the drivers' 1:3 mirrors, over the 1:100 sense
MINOR_GAIN = 2 / 4 * 3 / 100
# the minor loop's own pole, as in the first choice of designs/linamp/loop.toml
MINOR_HZ = 30e6

# device instances inside the linamp subcircuit, by role
NMOS, PMOS = "nsg13_hv_nmos", "nsg13_hv_pmos"
DEVICES = {
    # input devices on INN, both rows of each pair
    "ea_n": [("xea.xnp.xcore.xupper.xma", NMOS), ("xea.xnp.xcore.xlower.xma", NMOS)],
    "ea_p": [("xea.xpp.xcore.xupper.xma", PMOS), ("xea.xpp.xcore.xlower.xma", PMOS)],
    "ea_n_out": [("xea.xnp.xcore.xupper.xmb", NMOS), ("xea.xnp.xcore.xlower.xmb", NMOS)],
    "ea_p_out": [("xea.xpp.xcore.xupper.xmb", PMOS), ("xea.xpp.xcore.xlower.xmb", PMOS)],
    "ea_top": [("xea.xmtb.xm1", PMOS)],
    "ea_bottom": [("xea.xmbb.xm1", NMOS)],
    "ea_pcas": [("xea.xmcb.xm1", PMOS)],
    "ea_ncas": [("xea.xmnb.xm1", NMOS)],
    # driver input devices on E
    "drvp_in": [("xdrvp.xpair.xcore.xupper.xma", NMOS), ("xdrvp.xpair.xcore.xlower.xma", NMOS)],
    "drvn_in": [("xdrvn.xpair.xcore.xupper.xma", NMOS), ("xdrvn.xpair.xcore.xlower.xma", NMOS)],
    # driver outputs: each mirror's output device and its cascode
    "drvp_push": [("xdrvp.xpush.xcore.xm3", PMOS)],
    "drvp_push_cas": [("xdrvp.xpush.xcore.xm4", PMOS)],
    "drvp_pull": [("xdrvp.xpull.xcore.xm3", NMOS)],
    "drvp_pull_cas": [("xdrvp.xpull.xcore.xm4", NMOS)],
    "drvn_push": [("xdrvn.xpush.xcore.xm3", PMOS)],
    "drvn_push_cas": [("xdrvn.xpush.xcore.xm4", PMOS)],
    "drvn_pull": [("xdrvn.xpull.xcore.xm3", NMOS)],
    "drvn_pull_cas": [("xdrvn.xpull.xcore.xm4", NMOS)],
    # output stacks: main device, cascode and the sense device on the same gate
    "mp": [("xpower.xmp.xcore.xm1", PMOS)],
    "mpc": [("xpower.xmp.xcore.xm2", PMOS)],
    "mp_sense": [("xpower.xmp.xcore.xm3", PMOS)],
    "mn": [("xpower.xmn.xcore.xm1", NMOS)],
    "mnc": [("xpower.xmn.xcore.xm2", NMOS)],
    "mn_sense": [("xpower.xmn.xcore.xm3", NMOS)],
    # XOVER's integrating stage: its input on Q, its output's load, and the two injection copies it weighs
    "xo_int_in": [("xxover.xpairi.xcore.xmb", PMOS)],
    "xo_int_load": [("xxover.xmli2.xm1", NMOS)],
    "xo_inject": [("xxover.xmxp.xm1", NMOS)],
    "xo_iinject": [("xxover.xmxpr.xm1", NMOS)],
}
QUANTITIES = ("gm", "gds", "gmb", "cgg", "cdd", "cgdol", "cgsol")


class SchematicError(Exception):
    pass


def figure_name(role, index, quantity):
    return f"{role}_{index}_{quantity}"


def follower(vout, iout_ma, netlist=NETLIST):
    """linamp as a follower into 20 ohm at code 16, the OUT pin current held at iout_ma, up to an operating point."""
    return [
        OPTIONS,
        f".include {netlist}",
        f".param vout={vout} iout={iout_ma / 1000}",
        "Vdd vdd 0 {vdd}",
        "Vddp vddp 0 {vdd}",
        "Vinp inp 0 {vout}",
        "Iref 0 iref 10u",
        "Vimon imon 0 1.65",
        "Vt4 t4 0 1.2",
        "Vt3 t3 0 0",
        "Vt2 t2 0 0",
        "Vt1 t1 0 0",
        "Vt0 t0 0 0",
        "Rload out 0 20",
        "Viout ictl 0 {iout}",
        "Bsw 0 out I = max(min(v(out), {vdd} - 0.1), 0.1)/20 - v(ictl)",
        "Xdut vdd vddp 0 inp out out iref t4 t3 t2 t1 t0 duty imon linamp",
        ".control",
        "optran 1 1 1 10n 20u 0",
        "op",
        "print all",
    ]


def op_deck(vout, iout_ma, netlist=NETLIST):
    """A deck that prints the small-signal values of every device in DEVICES at one operating point."""
    lines = follower(vout, iout_ma, netlist)
    for role, devices in DEVICES.items():
        for index, (path, model) in enumerate(devices):
            for quantity in QUANTITIES:
                name = figure_name(role, index, quantity)
                lines.append(f"let {name} = @n.xdut.{path}.{model}[{quantity}]")
                lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def names():
    return [figure_name(role, index, quantity) for role, devices in DEVICES.items()
            for index in range(len(devices)) for quantity in QUANTITIES]


def total(values, role, quantity):
    return sum(abs(values[figure_name(role, index, quantity)]) for index in range(len(DEVICES[role])))


def cascode_output(values, cascode, below):
    """Conductance into a cascode's drain, with conductance below at its source."""
    gds = total(values, cascode, "gds")
    return gds * below / (total(values, cascode, "gm") + total(values, cascode, "gmb") + gds + below)


def gate(values, role, cascode=None):
    """A device's gate capacitance with its overlaps, which the kit's cgg leaves out, and the Miller share of
    its gate-drain overlap where its drain is a cascode's source."""
    capacitance = sum(total(values, role, name) for name in ("cgg", "cgdol", "cgsol"))
    if cascode is not None:
        node = total(values, role, "gds") + sum(total(values, cascode, name) for name in ("gm", "gmb", "gds"))
        capacitance += total(values, role, "cgdol") * total(values, role, "gm") / node
    return capacitance


def stack(values, main, cascode):
    """Transconductance from the gate and output conductance of a main device under its cascode."""
    gm1, gds1 = total(values, main, "gm"), total(values, main, "gds")
    gm2, gmb2, gds2 = (total(values, cascode, name) for name in ("gm", "gmb", "gds"))
    node = gds1 + gm2 + gmb2 + gds2
    return gm1 * (1 - gds1 / node), gds1 * gds2 / node


def loop_from(values, iout_ma):
    """The nested loop with the small-signal values of the schematic at one operating point."""
    g_e = (cascode_output(values, "ea_pcas", total(values, "ea_top", "gds") + total(values, "ea_n_out", "gds"))
           + cascode_output(values, "ea_ncas", total(values, "ea_bottom", "gds") + total(values, "ea_p_out", "gds")))
    c_e = (gate(values, "drvp_in") + gate(values, "drvn_in")
           + total(values, "ea_pcas", "cdd") + total(values, "ea_ncas", "cdd"))
    gm_p, go_p = stack(values, "mp", "mpc")
    gm_n, go_n = stack(values, "mn", "mnc")
    w_p, w_n = shares(iout_ma)
    return nested.Loop(
        gm_ea=total(values, "ea_n", "gm") + total(values, "ea_p", "gm"),
        g_e=g_e + SHUNT,
        c_e=c_e,
        gd_p=3 * total(values, "drvp_in", "gm"),
        g_pg=cascode_output(values, "drvp_push_cas", total(values, "drvp_push", "gds"))
        + cascode_output(values, "drvp_pull_cas", total(values, "drvp_pull", "gds")) + SHUNT,
        c_pg=gate(values, "mp", "mpc") + gate(values, "mp_sense")
        + total(values, "drvp_push_cas", "cdd") + total(values, "drvp_pull_cas", "cdd"),
        gd_n=3 * total(values, "drvn_in", "gm"),
        g_ng=cascode_output(values, "drvn_push_cas", total(values, "drvn_push", "gds"))
        + cascode_output(values, "drvn_pull_cas", total(values, "drvn_pull", "gds")) + SHUNT,
        c_ng=gate(values, "mn", "mnc") + gate(values, "mn_sense")
        + total(values, "drvn_push_cas", "cdd") + total(values, "drvn_pull_cas", "cdd"),
        gm_p=gm_p,
        go_p=go_p,
        gm_n=gm_n,
        go_n=go_n,
        c_out=total(values, "mpc", "cdd") + total(values, "mnc", "cdd"),
        cm1=2 * cmim_pf("cm1_side") * 1e-12,
        cm2p=2 * cmim_pf("cm2_side") * 1e-12,
        cm2n=2 * cmim_pf("cm2_side") * 1e-12,
        a_p=MINOR_GAIN,
        a_n=MINOR_GAIN,
        w_p=w_p,
        w_n=w_n,
        minor_hz=MINOR_HZ,
    )


# ngspice puts the sign-off shunt on every node, a MOS gate's and a MIM unit's inner node among them, so XOVER's
# I carries it five times: its own, the two reference-side copies' gates and two units of CI
I_SHUNTS = 5


def integrator_gain(values):
    """The integrating stage's DC injection over the proportional injection, at a change of Q.

    The stage's output conductance, the sign-off shunts included, sets its DC gain, and the reference side's
    copies turn its output into current against the injection copies on Q.
    """
    output = total(values, "xo_int_in", "gds") + total(values, "xo_int_load", "gds") + I_SHUNTS * SHUNT
    return (total(values, "xo_int_in", "gm") / output
            * total(values, "xo_iinject", "gm") / total(values, "xo_inject", "gm"))


def cmim_pf(key):
    """Two of the four units of a Miller capacitor section, 1.5 fF/um2 by the process specification."""
    from importlib.util import module_from_spec, spec_from_file_location
    loaded = spec_from_file_location("linamp_netlist", ROOT / "designs/linamp/netlist.py")
    netlist = module_from_spec(loaded)
    loaded.loader.exec_module(netlist)
    side = netlist.SIZES[key]
    return 2 * side * side * 1.5e-3


def bench_deck(bench, vout, iout_ma, netlist):
    """A linamp bench at vout and iout_ma on netlist, with its title line apart."""
    path = BENCHES / f"{bench}.sp"
    title, body = path.read_text().split("\n", 1)
    if body.count(DEFAULTS) != 1:
        raise SchematicError(f"{path}: no .param line with the vout, iout and code defaults")
    body = body.replace(DEFAULTS, f".param vout={vout} iout={iout_ma / 1000} code=16")
    return "\n".join([OPTIONS, f".include {netlist}", body]), title


TOP_NODES = ("vdd", "vddp", "inp", "iref", "imon", "out", "duty")


def nodesets(log, extra):
    """.nodeset lines for every node of the DUT and the bench's top nodes in an op deck's log of print all.

    extra maps a new node of a probed copy to the node whose voltage it starts from.
    """
    voltages = {}
    for line in Path(log).read_text().splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0]:
            continue
        if words[0].startswith("xdut.") or words[0] in TOP_NODES:
            try:
                voltages[words[0]] = float(words[2])
            except ValueError:
                raise SchematicError(f"{log}: {line.strip()!r} is not a node voltage") from None
    if "out" not in voltages or "xdut.e" not in voltages:
        raise SchematicError(f"{log}: no node voltages printed")
    for new, old in extra.items():
        if old not in voltages:
            raise SchematicError(f"{log}: no voltage of {old} for {new}")
        voltages[new] = voltages[old]
    return [f".nodeset v({node})={value:.9g}" for node, value in voltages.items()]


def probed(netlist, folder, change):
    """A copy of netlist in folder with a probe put in by change."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = change(Path(netlist).read_text())
    except probe.ProbeError as error:
        raise SchematicError(f"{netlist}: {error}") from None
    path = folder / "probed.spice"
    path.write_text(text)
    return path


def compare(corner, temp, vout, iout_ma, folder, netlist=NETLIST):
    """Hand analysis on the schematic's operating point against the loop, driver and minor-loop benches."""
    if not Path(netlist).is_file():
        raise SchematicError(f"{netlist}: no such netlist; run make")

    # ngspice runs in each deck's own folder, so the netlist and the probed copies are named from the root
    netlist = Path(netlist).resolve()
    folder = Path(folder).resolve()
    head = spice.header(corner, temp)
    deck = "\n".join(["linamp operating point for the hand analysis", head, op_deck(vout, iout_ma, netlist)])
    values = spice.run(deck, folder / "op", names())
    loop = loop_from(values, iout_ma)
    hand = nested.analyse(loop)

    def bench(name, names, path=netlist, start=()):
        body, title = bench_deck(name, vout, iout_ma, path)
        return spice.run("\n".join([title, head, *start, body]), folder / name, names)

    # the driver bench holds OUT and QI with 1 F, which a transient operating point would not charge, so it
    # starts from the follower's own operating point
    start = nodesets(folder / "op/run.log", {"xdut.ep": "xdut.e", "xdut.en": "xdut.e", "xdut.xxover.qi": "xdut.q",
                                             "xdut.xxover.ii": "xdut.xxover.i"})
    major = bench("loop", ["ugf_mhz", "pm_deg", "f3db_mhz"])
    driver = bench("driver", ["driver_p_khz", "driver_n_khz", "out_v"],
                   probed(netlist, folder / "driver", probe.driver_inputs), start)
    if abs(driver["out_v"] - vout) > SETTLED:
        raise SchematicError(f"{folder / 'driver'}: OUT sits at {driver['out_v']:.4f} V, not at {vout} V")
    minor = bench("minor", ["gain", "pm_deg"], probed(netlist, folder / "minor", probe.minor_tian))
    return {
        "hand_ugf_mhz": hand["ugf_hz"] / 1e6,
        "hand_pm_deg": hand["pm_deg"],
        "hand_f3db_mhz": hand["f3db_hz"] / 1e6,
        "hand_driver_p_khz": hand["driver_p_hz"] / 1e3,
        "hand_driver_n_khz": hand["driver_n_hz"] / 1e3,
        "hand_minor_gain": nested.minor_gain_closed(loop) * (1 + integrator_gain(values)),
        "bench_ugf_mhz": major["ugf_mhz"],
        "bench_pm_deg": major["pm_deg"],
        "bench_f3db_mhz": major["f3db_mhz"],
        "bench_driver_p_khz": driver["driver_p_khz"],
        "bench_driver_n_khz": driver["driver_n_khz"],
        "bench_minor_gain": minor["gain"],
        "bench_minor_pm_deg": minor["pm_deg"],
        "loop": loop,
    }


def within(first, second, factor):
    """Both positive and within factor of each other."""
    if not (first > 0 and second > 0) or math.isinf(first) or math.isinf(second):
        return False
    return max(first, second) / min(first, second) <= factor


# each hand figure against its bench figure, and the factor within which they must agree
PAIRS = [
    ("ugf_mhz", "unity-gain frequency"),
    ("pm_deg", "phase margin"),
    ("driver_p_khz", "PMOS driver pole"),
    ("driver_n_khz", "NMOS driver pole"),
    ("minor_gain", "minor-loop gain"),
]
FACTOR = 1.5


def misses(result, factor=FACTOR):
    """The figures of one condition whose hand and bench values are not within factor; all of them if it failed."""
    if "error" in result:
        return [name for name, _ in PAIRS]
    return [name for name, _ in PAIRS if not within(result[f"hand_{name}"], result[f"bench_{name}"], factor)]


def conditions():
    return [(corner, temp, vout, iout) for corner in spice.CORNERS for temp in spice.TEMPERATURES
            for vout in VOUTS for iout in IOUTS]


def sweep(folder, netlist=NETLIST, workers=6):
    """compare() at every condition of rows 1 and 2, in parallel runs of one thread each."""
    from concurrent.futures import ThreadPoolExecutor
    folder = Path(folder)

    def one(condition):
        corner, temp, vout, iout = condition
        row = {"corner": corner, "temp": temp, "vout": vout, "iout_ma": iout}
        try:
            result = compare(corner, temp, vout, iout, folder / f"{corner}_{temp}_{vout}_{iout:g}", netlist)
        except (SchematicError, spice.SpiceError, nested.AnalysisError, ValueError) as error:
            return {**row, "error": str(error)}
        result.pop("loop")
        return {**row, **result}

    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, conditions()))


def table(rows):
    header = ["Corner", "Temp (C)", "Vout (V)", "Iout (mA)"]
    for name, _ in PAIRS:
        header += [f"{name} hand", f"{name} bench"]
    header.append("Outside 1.5")
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - " + "\n     - ".join(header)]
    for row in rows:
        cells = [row["corner"], f"{row['temp']}", f"{row['vout']:g}", f"{row['iout_ma']:g}"]
        if "error" in row:
            cells += ["", ""] * len(PAIRS) + [f"not measured: {row['error']}"]
            lines.append("   * - " + "\n     - ".join(cells))
            continue
        for name, _ in PAIRS:
            cells += [f"{row['hand_' + name]:.3g}", f"{row['bench_' + name]:.3g}"]
        cells.append(", ".join(misses(row)) or "none")
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines)


def document(rows, command):
    def where(row):
        return f"{row['corner']}, {row['temp']} C, {row['vout']:g} V, {row['iout_ma']:g} mA"

    text = [f".. generated by {command}; edit the generator or its inputs, not this file", ""]
    failed = [row for row in rows if "error" in row]
    measured = [row for row in rows if "error" not in row]
    if not measured:
        raise SchematicError(f"no condition was measured; the first: {failed[0]['error']}")
    sentences = [f"{len(failed)} of {len(rows)} conditions could not be measured."] if failed else []
    for name, words in PAIRS:
        ratios = [max(row[f"hand_{name}"], row[f"bench_{name}"]) / min(row[f"hand_{name}"], row[f"bench_{name}"])
                  if within(row[f"hand_{name}"], row[f"bench_{name}"], math.inf) else math.inf for row in measured]
        worst = max(range(len(measured)), key=lambda index: ratios[index])
        outside = sum(1 for ratio in ratios if ratio > FACTOR)
        sentences.append(f"The {words} agrees within a factor of {ratios[worst]:.2f} at worst "
                         f"({where(measured[worst])}), and {outside} of {len(measured)} measured conditions are "
                         f"outside {FACTOR:g}.")
    text += [" ".join(sentences), "", table(rows), ""]
    return "\n".join(text)


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m timpa.analysis.schematic",
                                     description="The hand analysis against ngspice at every condition of rows 1 and 2.")
    parser.add_argument("netlist", help="the linamp schematic netlist")
    parser.add_argument("folder", help="a folder for the runs, whose earlier runs are written over")
    parser.add_argument("output", help="the reStructuredText fragment to write")
    parser.add_argument("--workers", type=int, default=6)
    arguments = parser.parse_args(argv)
    try:
        rows = sweep(arguments.folder, arguments.netlist, arguments.workers)
    except (SchematicError, spice.SpiceError, nested.AnalysisError, ValueError) as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    command = f"python3 -m timpa.analysis.schematic {arguments.netlist} {arguments.folder} {arguments.output}"
    try:
        Path(arguments.output).write_text(document(rows, command))
    except SchematicError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 1
    outside = [row for row in rows if misses(row)]
    failed = [row for row in rows if "error" in row]
    print(f"{len(rows)} conditions, {len(outside)} with a figure outside a factor of {FACTOR:g}, "
          f"{len(failed)} not measured")
    return 1 if failed else 0


if __name__ == "__main__":
    raise SystemExit(main())
