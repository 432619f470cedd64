"""Runs benches/linamp/authority.sp on signoff's netlist, whose blocks it places without the linamp top."""
import os
import sys
from pathlib import Path

from timpa import spice

BENCH = Path(__file__).with_name("authority.sp")
CODES = (0, 16, 31)
FIGURES = [f"{gate}_{side}_{code}_ua" for code in CODES for side in ("off", "on") for gate in ("pg", "ng")]


def main(environment=os.environ):
    header, netlist, folder = spice.command_paths(environment, "authority.py")
    try:
        figures = spice.run(spice.command_deck(BENCH, header, netlist), folder / "authority", FIGURES)
    except (OSError, spice.SpiceError) as error:
        sys.exit(f"authority.py: {error}")
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    main()
