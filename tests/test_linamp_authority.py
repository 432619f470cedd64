import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import patched_linamp
from timpa import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/linamp/linamp.spice"
BENCH = ROOT / "benches/linamp/authority.py"
STACK_FAULT = ROOT / "tests/faults/stack_pull_off_removed.patch"


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def hand_off_ua(code, sizes, through_ma=4.0):
    """Pull-off with both sensed currents at the clip or past it and the integrating stage at its low rail.

    Q's diode then carries bias + clip - ref, the injection copy its share of that, and the reference side's
    copy nothing. Past the clip the stack path adds its copy's share of each sensed current's quarter past
    10 uA. The drivers' mirrors multiply by 3.
    """
    unit = 2.5
    bias, clip = 8 * unit, 16 * unit
    reference = (15 + code) * 10 / 15
    excess = max(0.0, through_ma * 1000 / 100 / 4 - clip / 4)
    return ((bias + clip - reference) * sizes["xo_inject"] / 4 + excess * sizes["xo_stack"] / 4) * 3


def sweep(folder, netlist):
    authority = load(BENCH, "linamp_authority")
    header = folder / "header.spice"
    header.write_text(spice.header("tt", 27) + "\n")
    return spice.run(spice.command_deck(authority.BENCH, header, netlist), folder / "run", authority.FIGURES)


def grows(figures, gate):
    points = [figures[f"{gate}_off_{through}_ua"] for through in ("4ma", "5ma", "10ma", "20ma", "30ma", "100ma")]
    return points == sorted(points) and points[-1] > 5 * points[0]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.skip("run make first")
    return sweep(tmp_path_factory.mktemp("authority"), NETLIST)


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


def test_the_swept_pull_off_agrees_with_the_hand_value_at_10_ma(figures):
    sizes = load(ROOT / "designs/linamp/netlist.py", "linamp_netlist").SIZES
    hand = hand_off_ua(31, sizes, 10)
    for gate in ("pg", "ng"):
        assert figures[f"{gate}_off_10ma_ua"] == pytest.approx(hand, rel=0.3), gate


# design review finding 21: past the clip the pull-off grows with the through-current
def test_the_pull_off_grows_with_the_through_current_past_the_clip(figures):
    for gate in ("pg", "ng"):
        assert grows(figures, gate), gate


def test_without_the_stack_copies_the_pull_off_stops_growing(tmp_path):
    netlist = patched_linamp(tmp_path, STACK_FAULT)
    cell = re.search(r"(?ms)^\.subckt linamp_xover .*?^\.ends", netlist.read_text())
    assert cell and "XMXS " not in cell[0] and "XMXSN " not in cell[0], "the netlist is not the patched one"

    found = sweep(tmp_path, netlist)
    for gate in ("pg", "ng"):
        assert not grows(found, gate), gate


# with the NMOS side held far past the clip the stack branch carries the PMOS side's excess alone, 6 uA at
# each gate for each uA of it, 15 uA per mA of through-current
def test_the_stack_path_gain_agrees_with_the_hand_value(figures):
    sizes = load(ROOT / "designs/linamp/netlist.py", "linamp_netlist").SIZES
    hand = (hand_off_ua(31, sizes, 30) - hand_off_ua(31, sizes, 10)) / 20
    assert hand == pytest.approx(15)
    for gate in ("pg", "ng"):
        assert figures[f"{gate}_stack_ua_per_ma"] == pytest.approx(hand, rel=0.25), gate


def test_past_the_clip_the_least_pull_off_is_no_more_than_any_listed_point(figures):
    for gate in ("pg", "ng"):
        least = figures[f"{gate}_off_least_ua"]
        listed = [figures[f"{gate}_off_{through}_ua"] for through in ("4ma", "5ma", "10ma", "20ma", "30ma", "100ma",
                                                                        "600ma")]
        assert least <= min(listed) + 1e-6
        assert least > 0


def test_under_the_target_the_stage_pushes_on(figures):
    # at 2 mA both currents are under the target of code 31, so the open integrating stage sits at its high rail
    for gate in ("pg", "ng"):
        assert figures[f"{gate}_off_2ma_ua"] < 0


def stand_in(sign):
    """Blocks whose pull-off at each gate is 100 uA plus sign x 10 uA per volt of the PMOS receiving diode's gate.

    The receiving diodes are 1 kohm, so that gate sits at 1 V per mA of sensed current; the drivers' own gate
    error reads 100 uA with their XOVER lines left open.
    """
    ports = {
        "linamp_bias": "VDD VSS IREF NBIAS PBIAS NCAS PCAS NCASD PCASD VREF VSW PCG NCG HOLD HOLDB",
        "linamp_dac": "VDD VSS Q IREF T4 T3 T2 T1 T0 HOLDB",
        "linamp_xover": "VDD VSS GSP GSN Q NBIAS PBIAS PUSHP PULLP PUSHN PULLN HOLD",
        "linamp_drvp": "VDD VSS E VREF PG XPUSH XPULL NBIAS NCASD PCASD VDDP HOLDB",
        "linamp_drvn": "VDD VSS E VREF NG XPUSH XPULL NBIAS NCASD PCASD HOLD",
    }
    lines = [".subckt la_recv_n D G S B", "R1 D S 1k", ".ends", ".subckt la_recv_p D G S B", "R1 D S 1k", ".ends"]
    for name, nets in ports.items():
        lines.append(f".subckt {name} {nets}")
        lines += [f"R{net} {net} VSS 1e9" for net in nets.split() if net != "VSS"]
        if name == "linamp_xover":
            lines += ["Ep PUSHP VSS GSP VSS 1", "En PULLN VSS GSP VSS 1"]
        if name == "linamp_drvp":
            lines.append(f"Bpg VSS PG I = 100u + {sign}*10u*v(XPUSH)")
        if name == "linamp_drvn":
            lines.append(f"Bng NG VSS I = 100u + {sign}*10u*v(XPULL)")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("sign, at", [(1, "4ma"), (-1, "600ma")])
def test_the_least_pull_off_is_found_whichever_way_it_runs(tmp_path, sign, at):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(stand_in(sign))
    authority = load(BENCH, "linamp_authority")
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 27) + "\n")
    figures = spice.run(spice.command_deck(authority.BENCH, header, netlist), tmp_path / "run", authority.FIGURES)
    for gate in ("pg", "ng"):
        assert figures[f"{gate}_off_least_ua"] == pytest.approx(figures[f"{gate}_off_{at}_ua"], rel=1e-3)
        assert figures[f"{gate}_off_10ma_ua"] == pytest.approx(100 + sign * 10 * 0.1, rel=1e-3)
        # the open drivers' gates carry the stand-in's 100 uA in the off sense, -100 uA in the on sense
        assert figures[f"{gate}_error_ua"] == pytest.approx(-100, rel=1e-3)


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
