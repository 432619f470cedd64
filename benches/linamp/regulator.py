"""Runs benches/linamp/regulator.sp on each sense regulator of signoff's netlist, with the probe at its pass gate."""
import os
import sys
from pathlib import Path

from timpa import probe, spice, working

BENCH = Path(__file__).with_name("regulator.sp")
SIDES = ("p", "n")
POINT = ["ip_ma", "iout_ma", "out_v", "inp_v"]
FIGURES = ["gain", "peak", "dc_deg", "early_mv", "late_mv", "ring_ratio"]
# printed by the deck only where the loop gain reaches 1
CROSSING = ["ugf_mhz", "pm_deg"]
# each figure's printed name, with the side before the unit
NAMES = {"gain": "gain_{}", "peak": "peak_{}", "dc_deg": "dc_{}_deg", "early_mv": "early_{}_mv",
         "late_mv": "late_{}_mv", "ring_ratio": "ring_{}", "ugf_mhz": "ugf_{}_mhz", "pm_deg": "pm_{}_deg"}
CODE = 16


def side_figures(header, netlist, folder, side, run=spice.run):
    """One regulator's figures, from an operating point in the working state that no fallback gave."""
    text = probe.sense_tian(netlist.read_text(), side)
    probed = folder / f"probed_{side}.spice"
    probed.write_text(text)
    found = run(spice.command_deck(BENCH, header, probed), folder / side, POINT + FIGURES)
    log = (folder / side / "run.log").read_text()
    if working.fell_back(log):
        raise working.StateError(f"side {side}: the operating point came from ngspice's transient fallback, "
                                 "which is no DC solution")
    through = min(found["ip_ma"], found["ip_ma"] - found["iout_ma"])
    working.check(through, found["out_v"], found["inp_v"], CODE)
    if abs(found["dc_deg"]) > 90:
        raise working.StateError(f"side {side}: the loop's phase at 1 Hz is {found['dc_deg']:.1f} deg, so its "
                                 "feedback is positive")
    figures = {name: found[name] for name in FIGURES}
    if found["peak"] > 1:
        figures.update(spice.parse(log, CROSSING))
    return figures


def figures(environment, run=spice.run):
    header, netlist, folder = spice.command_paths(environment, "regulator.py")
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for side in SIDES:
        for name, value in side_figures(header, netlist, folder, side, run).items():
            found[NAMES[name].format(side)] = value
    return found


def main(environment=os.environ):
    try:
        found = figures(environment)
    except (OSError, probe.ProbeError, spice.SpiceError, working.StateError) as error:
        sys.exit(f"regulator.py: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
