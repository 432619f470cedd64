import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT
from timpa.checks.wiring import InputError, wiring_ohm
from timpa.primitives import guard_ring, power_array

CASES = ROOT / "tests/cases/wiring"


@pytest.mark.parametrize("case, gates, ohm", [
    ("series", ["G"], 0.3),
    ("branches", ["G"], 0.15),
    ("branches_swapped", ["G"], 0.15),
    ("other_gate", ["G"], 0.1),
    ("other_gate", ["G", "GC"], 0.15),
])
def test_hand_calculated_networks(case, gates, ohm):
    assert wiring_ohm(CASES / f"{case}.spice", "S", gates) == pytest.approx(ohm, rel=1e-6)


@pytest.mark.parametrize("case, text", [
    ("garbled", "not a resistor, capacitor or transistor"),
    ("joined", "joins S to another net"),
    ("floating", "lie off its resistors"),
    ("unreached", "port S is not a node"),
    ("island", "not joined to the port"),
    ("missing", "cannot be read"),
])
def test_broken_netlists_fail(case, text):
    with pytest.raises(InputError, match=text):
        wiring_ohm(CASES / f"{case}.spice", "S", ["G"])


def test_no_device_on_the_gate_fails():
    with pytest.raises(InputError, match="no device gated by GX"):
        wiring_ohm(CASES / "series.spice", "S", ["GX"])


def test_command_prints_the_figure_and_fails_on_a_bad_netlist():
    command = [sys.executable, "-m", "timpa.checks.wiring"]
    done = subprocess.run(command + [str(CASES / "series.spice"), "S", "G"], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "wiring_ohm = 0.3"
    done = subprocess.run(command + [str(CASES / "garbled.spice"), "S", "G"], capture_output=True, text=True)
    assert done.returncode == 1


# ohm per square and per cut at the typical corner of the kit's Magic extraction rules, which Magic extracts with
TYPICAL_SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088, "TopMetal1": 0.018}
TYPICAL_CUT = {"Cont": 17.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2}


def test_generator_resistance_against_the_extracted_network():
    """The generator's figure for the straps against Magic's resistance network of a 64-finger array, solved in ngspice.

    On a short row the stripes and via columns outweigh the straps, and the
    generator takes each stripe's Metal1 at its full length, so its figure is
    the higher one there.
    """
    folder = ROOT / "build/wiring_probe"
    core = power_array("wiring_probe_core", "sg13_hv_nmos", 64, 5, 0.6, current_ma=8, ratio=8, wiring_ohm=1)
    guard_ring(core, "p", name="wiring_probe").write(folder)
    configuration = folder / "wiring_probe.toml"
    configuration.write_text(
        'include = "signoff/primitives.limits.toml"\nname = "wiring_probe"\n\n[library]\ncells = ["wiring_probe"]\n'
        'layout = "build/wiring_probe/{cell}.gds"\nschematic = "build/wiring_probe/{cell}.spice"\nparasitics = "rc"\n')
    done = subprocess.run(["signoff", "extract", str(configuration.relative_to(ROOT)), "wiring_probe"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    model = core.power["wiring"].ohm(TYPICAL_SHEET, TYPICAL_CUT)
    for net, gate in (("S", "G"), ("D", "GC")):
        extracted = wiring_ohm(ROOT / "build/extracted/wiring_probe.spice", net, [gate])
        assert 0.5 * model < extracted <= model, (net, extracted, model)


def test_bound_on_the_extracted_wiring():
    spec = importlib.util.spec_from_file_location("wiring", ROOT / "designs/primitives/wiring.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT / "designs/primitives"))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.pop(0)
    assert module.over({"S": 0.25, "D": 0.2500001}, 0.25) == ["D"]
    assert module.over({"S": 0.2500001, "D": 0.25}, 0.25) == ["S"]
    assert module.over({"S": 0.24, "D": 0.25}, 0.25) == []
