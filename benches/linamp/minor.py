"""Runs benches/linamp/minor.sp on signoff's netlist with a Tian probe between XOVER's Q and every gate on it."""
import os
import sys
from pathlib import Path

from timpa import probe, spice

BENCH = Path(__file__).with_name("minor.sp")
FIGURES = ["gain", "dc_deg", "ugf_mhz", "pm_deg"]


def main(environment=os.environ):
    header, netlist, folder = spice.command_paths(environment, "minor.py")
    try:
        text = probe.minor_tian(netlist.read_text())
        (folder / "probed.spice").write_text(text)
        figures = spice.run(spice.command_deck(BENCH, header, folder / "probed.spice"), folder / "minor", FIGURES)
    except (OSError, probe.ProbeError, spice.SpiceError) as error:
        sys.exit(f"minor.py: {error}")
    if abs(figures["dc_deg"]) > 90:
        sys.exit(f"minor.py: the minor loop's phase at 1 Hz is {figures['dc_deg']:.1f} deg, so its feedback is positive")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
