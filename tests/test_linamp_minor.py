import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from timpa import probe, spice

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests/cases/linamp_minor_standin.spice"
MINOR = ROOT / "benches/linamp/minor.py"

NETLIST = """.subckt top A B
X1 A N cell
X2 N B cell
R1 N B 1k
.ends top
.subckt cell P M
R1 P M 1k
.ends cell
"""


def load_minor():
    spec = importlib.util.spec_from_file_location("linamp_minor", MINOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# net breaks

def test_split_moves_only_the_named_instances():
    text = probe.split_net(NETLIST, "top", "N", ["X2"], "NI")
    assert "X1 A N cell" in text
    assert "X2 NI B cell" in text
    assert "R1 N B 1k" in text


def test_insert_lands_inside_the_subcircuit():
    text = probe.insert(NETLIST, "top", ["Vp NI N 0"])
    lines = text.splitlines()
    assert lines.index("Vp NI N 0") == lines.index(".ends top") - 1


@pytest.mark.parametrize("subckt, net, instances, new, message", [
    ("none", "N", ["X2"], "NI", "no subcircuit none"),
    ("top", "N", ["X9"], "NI", "no instance X9"),
    ("top", "Q", ["X2"], "NI", "X2 is not on net Q"),
    ("top", "N", ["X2"], "B", "net B already exists"),
    ("top", "N", ["X2"], "A", "net A already exists"),
])
def test_bad_breaks_fail(subckt, net, instances, new, message):
    with pytest.raises(probe.ProbeError, match=message):
        probe.split_net(NETLIST, subckt, net, instances, new)


def test_unterminated_subcircuit_fails():
    with pytest.raises(probe.ProbeError, match="has no .ends"):
        probe.insert(NETLIST.replace(".ends cell\n", ""), "cell", ["R2 P M 1k"])


def test_twice_defined_subcircuit_fails():
    with pytest.raises(probe.ProbeError, match="defined twice"):
        probe.insert(NETLIST + NETLIST, "top", ["R2 A B 1k"])


def test_linamp_probes_on_the_schematic():
    netlist = ROOT / "build/linamp/linamp.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make")
    text = netlist.read_text()
    minor = probe.minor_tian(text)
    assert "Vminor QI Q dc 0 ac 0" in minor
    assert sum(1 for line in minor.splitlines() if line.startswith(("XMXP ", "XMXN ")) and " QI " in line) == 2
    assert any(line.startswith("XPAIRI ") and " QI " in line for line in minor.splitlines())
    driver = probe.driver_inputs(text)
    assert sum(1 for line in driver.splitlines() if line.startswith(("XMXPR ", "XMXNR ")) and " II " in line) == 2
    assert any(line.startswith("XDRVP VDD VSS EP ") for line in driver.splitlines())
    assert any(line.startswith("XDRVN VDD VSS EN ") for line in driver.splitlines())


# the minor bench on a stand-in of set loop gain

def two_poles(gain, first, second):
    """Unity-gain frequency and phase margin of gain / (1 + s/w1) / (1 + s/w2)."""
    a, b = first**-2, second**-2
    square = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (gain**2 - 1))) / (2 * a * b)
    crossing = math.sqrt(square)
    return crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def run_minor(tmp_path, **values):
    """minor.py as signoff runs it, on the stand-in with the given parameters in place of its defaults."""
    defaults = {"gain": 100, "first": "10k", "second": "2meg", "sign": 1, **values}
    line = "+ params: " + " ".join(f"{name}={value}" for name, value in defaults.items())
    text = STAND_IN.read_text()
    assert text.count("+ params: gain=100 first=10k second=2meg sign=1\n") == 1
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text.replace("+ params: gain=100 first=10k second=2meg sign=1", line))
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 27) + "\n")
    environment = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, str(MINOR)], capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in done.stdout.splitlines()}


@pytest.mark.parametrize("gain, second", [(100, 2e6), (31, 2e6), (100, 0.3e6)])
def test_minor_loop_by_hand(tmp_path, gain, second):
    """A loop of gain behind poles at 10 kHz and second: |T| = 1 where (1 + (f/f1)^2)(1 + (f/f2)^2) = gain^2."""
    found = figures(run_minor(tmp_path, gain=gain, second=second))
    crossing, margin = two_poles(gain, 10e3, second)
    assert found["gain"] == pytest.approx(gain, rel=0.01)
    assert found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.03)
    assert found["pm_deg"] == pytest.approx(margin, abs=1)
    assert abs(found["dc_deg"]) < 1


def test_positive_feedback_fails(tmp_path):
    done = run_minor(tmp_path, sign=-1)
    assert done.returncode != 0
    assert "feedback is positive" in done.stderr


def test_netlist_without_xover_fails(tmp_path):
    text = STAND_IN.read_text().replace("linamp_xover", "linamp_other")
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 27) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    environment = {**os.environ, "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, str(MINOR)], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "no subcircuit linamp_xover" in done.stderr


def test_missing_environment_fails():
    with pytest.raises(SystemExit, match="SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_DIR not set"):
        load_minor().main({})
