"""Runs benches/linamp/minor.sp on signoff's netlist with the Tian probe put into the XOVER injection."""
import os
import sys
from pathlib import Path

from timpa import probe, spice

BENCH = Path(__file__).with_name("minor.sp")
FIGURES = ["gain", "dc_deg", "ugf_mhz", "pm_deg"]


def deck(header, netlist):
    text = BENCH.read_text()
    if text.count(".control") != 1:
        raise probe.ProbeError(f"{BENCH}: expected one .control line")

    # the header's .param lines come after the bench's defaults, so that they win
    return text.replace(".control", f".include {header}\n.include {netlist}\n.control", 1)


def main(environment=os.environ):
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not environment.get(name)]
    if missing:
        sys.exit(f"minor.py: {', '.join(missing)} not set")
    folder = Path(environment["SIGNOFF_DIR"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    try:
        text = probe.minor_tian(netlist.read_text())
        (folder / "probed.spice").write_text(text)
        figures = spice.run(deck(environment["SIGNOFF_HEADER"], folder / "probed.spice"), folder / "minor", FIGURES)
    except (OSError, probe.ProbeError, spice.SpiceError) as error:
        sys.exit(f"minor.py: {error}")
    if abs(figures["dc_deg"]) > 90:
        sys.exit(f"minor.py: the minor loop's phase at 1 Hz is {figures['dc_deg']:.1f} deg, so its feedback is positive")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
