import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from timpa import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/linamp/linamp.spice"
BENCH = ROOT / "benches/linamp/authority.py"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def hand_off_ua(code, sizes):
    """Pull-off with both sensed currents clipped and the integrating stage at its low rail.

    Q's diode then carries bias + clip - ref, the injection copy its share of that, and the reference side's
    copy nothing, and the drivers' mirrors multiply by 3.
    """
    unit = 2.5
    bias, clip = 8 * unit, 16 * unit
    reference = (15 + code) * 10 / 15
    return (bias + clip - reference) * sizes["xo_inject"] / 4 * 3


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.skip("run make first")
    authority = load(BENCH, "linamp_authority")
    folder = tmp_path_factory.mktemp("authority")
    header = folder / "header.spice"
    header.write_text(spice.header("tt", 27) + "\n")
    return spice.run(spice.command_deck(authority.BENCH, header, NETLIST), folder / "run", authority.FIGURES)


# at tt, 27 C the clipped copies carry 42 and 44 uA, not 40, and the injection copies, their drains near 2 V
# against the diode's 0.9 V, carry 0.57 of Q's current, not 0.5; the bench reads 12 to 27 % over the hand value
@pytest.mark.parametrize("code", [0, 16, 31])
def test_the_pull_off_agrees_with_the_hand_value(figures, code):
    sizes = load(ROOT / "designs/linamp/netlist.py", "linamp_netlist").SIZES
    hand = hand_off_ua(code, sizes)
    for gate in ("pg", "ng"):
        assert figures[f"{gate}_off_{code}_ua"] == pytest.approx(hand, rel=0.3), gate


def test_the_pull_off_falls_as_the_code_rises(figures):
    for gate in ("pg", "ng"):
        assert figures[f"{gate}_off_0_ua"] > figures[f"{gate}_off_16_ua"] > figures[f"{gate}_off_31_ua"]


def test_a_missing_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr


def test_a_netlist_without_the_blocks_fails(tmp_path):
    netlist = tmp_path / "empty.spice"
    netlist.write_text("* no blocks\n")
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 27) + "\n")
    environment = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "authority.py" in done.stderr
