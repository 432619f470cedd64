import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import Runs
from timpa import spice, working

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/linamp/linamp.spice"
SCRIPT = ROOT / "benches/linamp/startup.py"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


startup = load(SCRIPT, "linamp_startup")


def environment(tmp_path, **values):
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 27) + "\n")
    netlist = tmp_path / "netlist.spice"
    if not netlist.exists():
        netlist.write_text("* no circuit\n")
    found = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
             "SIGNOFF_CODE": "16", "SIGNOFF_START": "2", "SIGNOFF_TEMP": "27"}
    found.update({f"SIGNOFF_{name.upper()}": value for name, value in values.items()})
    return {name: value for name, value in found.items() if value is not None}


POINT = {"op_ma": 2.0, "out_v": 1.651, "inp_v": 1.65}
TRANSIENT = {"end_ma": 2.2, "peak_ma": 3.0, "release_us": 16.5}


# the script's figures

def test_the_end_is_held_against_the_operating_point(tmp_path):
    runs = Runs(dict(POINT), dict(TRANSIENT))
    found = startup.figures(environment(tmp_path), runs)
    assert found["end_err_pct"] == pytest.approx(10.0)
    assert found["peak_ma"] == 3.0
    assert found["op_ma"] == 2.0
    assert ".param code=16 start=2 tcorner=27" in (tmp_path / "run/startup_parameters.spice").read_text()


def test_an_end_under_the_operating_point_reads_negative(tmp_path):
    runs = Runs(dict(POINT), dict(TRANSIENT, end_ma=1.8))
    assert startup.figures(environment(tmp_path), runs)["end_err_pct"] == pytest.approx(-10.0)


@pytest.mark.parametrize("start", ["5", "6"])
def test_a_restart_prints_no_peak(tmp_path, start):
    runs = Runs(dict(POINT), dict(TRANSIENT))
    found = startup.figures(environment(tmp_path, start=start), runs)
    assert "peak_ma" not in found
    assert "end_err_pct" in found


def test_a_degree_over_the_corner_is_tried_when_a_degree_under_fails(tmp_path):
    runs = Runs(spice.SpiceError("no convergence"), dict(POINT), dict(TRANSIENT))
    found = startup.figures(environment(tmp_path, temp="-40"), runs)
    assert found["op_ma"] == 2.0
    assert ".param tfirst=-41" in (tmp_path / "run/op_from_-41/first.spice").read_text()
    assert ".param tfirst=-39" in (tmp_path / "run/op_from_-39/first.spice").read_text()


def test_27_c_is_tried_when_both_neighbours_fail(tmp_path):
    runs = Runs(spice.SpiceError("no convergence"), spice.SpiceError("no convergence"), dict(POINT), dict(TRANSIENT))
    found = startup.figures(environment(tmp_path, temp="-40"), runs)
    assert found["op_ma"] == 2.0
    assert ".param tfirst=27" in (tmp_path / "run/op_from_27/first.spice").read_text()


def test_a_point_from_the_transient_fallback_is_refused(tmp_path):
    fallback = dict(POINT, log="Note: Transient op started\nNote: Transient op finished successfully\n")
    runs = Runs(fallback, dict(fallback), dict(fallback))
    with pytest.raises(startup.StartupError, match="transient fallback"):
        startup.figures(environment(tmp_path, temp="-40"), runs)


def test_at_27_c_the_two_neighbours_are_tried(tmp_path):
    runs = Runs(spice.SpiceError("no convergence"), spice.SpiceError("no convergence"))
    with pytest.raises(startup.StartupError, match="from 26 C.*from 28 C"):
        startup.figures(environment(tmp_path), runs)


def test_a_wrong_state_voids_the_run(tmp_path):
    runs = Runs(dict(POINT, op_ma=6.9, out_v=2.10), dict(TRANSIENT))
    with pytest.raises(working.StateError, match="not the working state"):
        startup.figures(environment(tmp_path), runs)


def test_a_missing_figure_fails(tmp_path):
    runs = Runs(dict(POINT), {"end_ma": 2.0, "release_us": 16.5})
    with pytest.raises(spice.SpiceError, match="peak_ma"):
        startup.figures(environment(tmp_path), runs)


@pytest.mark.parametrize("name, value, message", [
    ("code", None, "SIGNOFF_CODE is not set"),
    ("code", "sixteen", "not a number"),
    ("code", "32", "not one of"),
    ("code", "15.5", "not one of"),
    ("start", "7", "not one of"),
    ("start", None, "SIGNOFF_START is not set"),
    ("temp", "hot", "not a number"),
    ("temp", None, "SIGNOFF_TEMP is not set"),
])
def test_a_missing_or_garbled_parameter_fails(tmp_path, name, value, message):
    with pytest.raises(startup.StartupError, match=message):
        startup.figures(environment(tmp_path, **{name: value}), Runs())


def test_a_missing_environment_fails():
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=clean, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr


def test_a_netlist_without_the_amplifier_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={**os.environ, **environment(tmp_path)},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "startup.py" in done.stderr


# the schematic

@pytest.fixture(scope="module")
def schematic():
    if not NETLIST.is_file():
        pytest.skip("run make first")
    return NETLIST


def test_the_operating_point_agrees_with_100_times_the_dac_at_mid_code(tmp_path, schematic):
    """Without the shunt the crossover current at tt, 27 C and code 16 is 100 times the DAC's 20.7 uA.

    With the 100 Mohm shunt it read 5 % low (1.97 against 2.07 mA), which 2 % tolerance sees.
    """
    settings = tmp_path / "settings.spice"
    settings.write_text(f".include {tmp_path / 'header.spice'}\n.param code=16 tcorner=27 tfirst=26\n")
    (tmp_path / "header.spice").write_text(spice.header("tt", 27) + "\n")
    point = spice.run(spice.command_deck(startup.OPERATING_POINT, settings, schematic), tmp_path / "op",
                      ["op_ma", "out_v", "inp_v"])
    assert point["op_ma"] == pytest.approx(working.reference_ma(16), rel=0.02)


def test_a_start_with_iref_late_lets_go_once_and_ends_at_the_operating_point(tmp_path, schematic):
    env = environment(tmp_path)
    env["SIGNOFF_NETLIST"] = str(schematic)
    found = startup.figures(env)
    assert 11 < found["release_us"] < 25
    assert found["peak_ma"] < 10
    assert abs(found["end_err_pct"]) < 1
