"""Runs benches/linamp/authority.sp on signoff's netlist, whose blocks it places without the linamp top."""
import os
import sys
from pathlib import Path

from timpa import spice

BENCH = Path(__file__).with_name("authority.sp")
CODES = (0, 16, 31)
# through-currents in the stage at which the sweep reads the pull-off, and the least from the clip up
THROUGH = ("2ma", "4ma", "5ma", "10ma", "20ma", "30ma", "100ma", "600ma", "least")
FIGURES = ([f"{gate}_{side}_{code}_ua" for code in CODES for side in ("off", "on") for gate in ("pg", "ng")]
           + ["pg_error_ua", "ng_error_ua"]
           + [f"{gate}_off_{through}_ua" for through in THROUGH for gate in ("pg", "ng")]
           + ["pg_stack_ua_per_ma", "ng_stack_ua_per_ma"])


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
