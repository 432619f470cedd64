import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import Runs, patched_linamp
from timpa import probe, spice, working

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches/linamp/regulator.py"

SENSE = """.subckt linamp_sense VDD VSS XP SDP SXP XN SDN SXN NBIAS PBIAS GSP GSN
XPAIRP LP AP XP SXP TRP VSS la_reg_npair
XMLP1 LP LP VDD VDD la_reg_pload
XMLP2 AP LP VDD VDD la_reg_pload
XMPASSP GSP AP SDP SDP la_pass_p
XPAIRN LN AN LX LS TRN VSS la_reg_npair
XMLN2 AN LN VDD VDD la_reg_pload
XMPASSN GSN AN SDN VSS la_pass_n
.ends linamp_sense
"""


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


regulator = load(SCRIPT, "linamp_regulator")


def environment(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(spice.header("tt", 27) + "\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(SENSE)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}


POINT = {"ip_ma": 2.0, "iout_ma": 0.01, "out_v": 1.651, "inp_v": 1.65}
FIGURES = {"gain": 42.0, "peak": 42.0, "dc_deg": -1e-5, "early_mv": 0.75, "late_mv": 2e-8, "ring_ratio": 2.7e-8}
CROSSING = "ugf_mhz = 15.8\npm_deg = 68.7\n"


def answer(log=CROSSING, **changed):
    return {**POINT, **FIGURES, "log": "Note: Dynamic gmin stepping completed\n" + log, **changed}


# the probe

def test_the_probe_moves_the_pair_and_load_to_reg_and_leaves_the_pass_gate():
    text = probe.sense_tian(SENSE, "p")
    assert "XPAIRP LP REG XP SXP TRP VSS la_reg_npair" in text
    assert "XMLP2 REG LP VDD VDD la_reg_pload" in text
    assert "XMPASSP GSP AP SDP SDP la_pass_p" in text
    assert "Vsense AP REG dc 0 ac 0" in text
    assert "Isense 0 REG dc 0 ac 0" in text
    assert "XPAIRN LN AN LX LS TRN VSS la_reg_npair" in text


def test_the_nmos_side_probe_leaves_the_pmos_side_alone():
    text = probe.sense_tian(SENSE, "n")
    assert "XPAIRN LN REG LX LS TRN VSS la_reg_npair" in text
    assert "XMLN2 REG LN VDD VDD la_reg_pload" in text
    assert "Vsense AN REG dc 0 ac 0" in text
    assert "XPAIRP LP AP XP SXP TRP VSS la_reg_npair" in text


def test_an_unknown_side_fails():
    with pytest.raises(probe.ProbeError, match="side 'x'"):
        probe.sense_tian(SENSE, "x")


def test_a_netlist_without_the_sense_block_fails():
    with pytest.raises(probe.ProbeError, match="no subcircuit linamp_sense"):
        probe.sense_tian(".subckt other A\n.ends other\n", "p")


# the script's figures

def test_both_sides_are_named_with_the_side_before_the_unit(tmp_path):
    runs = Runs(answer(), answer(CROSSING.replace("68.7", "30.1"), ring_ratio=3e-8))
    found = regulator.figures(environment(tmp_path), runs)
    assert found["ring_p"] == 2.7e-8
    assert found["ring_n"] == 3e-8
    assert found["pm_p_deg"] == 68.7
    assert found["pm_n_deg"] == 30.1
    assert found["ugf_p_mhz"] == 15.8
    assert "Vsense AP REG" in (tmp_path / "run/probed_p.spice").read_text()
    assert "Vsense AN REG" in (tmp_path / "run/probed_n.spice").read_text()


def test_a_loop_that_never_reaches_1_prints_no_margin(tmp_path):
    runs = Runs(answer(), answer("", gain=0.62, peak=0.62))
    found = regulator.figures(environment(tmp_path), runs)
    assert found["gain_n"] == 0.62
    assert "pm_n_deg" not in found
    assert "ugf_n_mhz" not in found


def test_a_loop_that_reaches_1_must_print_its_margin(tmp_path):
    runs = Runs(answer("ugf_mhz = 15.8\n", gain=0.94, peak=1.5))
    with pytest.raises(spice.SpiceError, match="pm_deg"):
        regulator.figures(environment(tmp_path), runs)


def test_a_garbled_margin_fails(tmp_path):
    runs = Runs(answer("ugf_mhz = 15.8\npm_deg = nan\n"))
    with pytest.raises(spice.SpiceError, match="pm_deg"):
        regulator.figures(environment(tmp_path), runs)


def test_a_missing_ring_fails(tmp_path):
    broken = answer()
    del broken["ring_ratio"]
    with pytest.raises(spice.SpiceError, match="ring_ratio"):
        regulator.figures(environment(tmp_path), Runs(broken))


def test_a_point_from_the_transient_fallback_is_refused(tmp_path):
    runs = Runs(answer(log="Note: Transient op started\n" + CROSSING))
    with pytest.raises(working.StateError, match="transient fallback"):
        regulator.figures(environment(tmp_path), runs)


def test_positive_feedback_at_1_hz_fails(tmp_path):
    runs = Runs(answer(dc_deg=179.0))
    with pytest.raises(working.StateError, match="positive"):
        regulator.figures(environment(tmp_path), runs)


# the through-current is the smaller of the main PMOS current and the main NMOS current (the PMOS current less
# the OUT pin current), taken either way round

@pytest.mark.parametrize("ip_ma, iout_ma", [(4.5, 2.5), (2.0, -2.5)])
def test_the_smaller_current_in_the_window_is_the_working_state(tmp_path, ip_ma, iout_ma):
    runs = Runs(answer(ip_ma=ip_ma, iout_ma=iout_ma), answer(ip_ma=ip_ma, iout_ma=iout_ma))
    regulator.figures(environment(tmp_path), runs)


@pytest.mark.parametrize("ip_ma, iout_ma", [(2.0, 1.5), (0.5, -1.5)])
def test_the_smaller_current_under_the_window_is_not(tmp_path, ip_ma, iout_ma):
    runs = Runs(answer(ip_ma=ip_ma, iout_ma=iout_ma))
    with pytest.raises(working.StateError, match="not the working state"):
        regulator.figures(environment(tmp_path), runs)


def test_out_far_from_inp_is_not_the_working_state(tmp_path):
    runs = Runs(answer(out_v=1.75))
    with pytest.raises(working.StateError, match="OUT sits"):
        regulator.figures(environment(tmp_path), runs)


def test_a_missing_environment_fails():
    clean = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=clean, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_NETLIST" in done.stderr


def test_a_netlist_without_the_amplifier_fails(tmp_path):
    env = environment(tmp_path)
    Path(env["SIGNOFF_NETLIST"]).write_text("* no circuit\n")
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={**os.environ, **env},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "regulator.py: no subcircuit linamp_sense" in done.stderr


# the schematic

NETLIST = ROOT / "build/linamp/linamp.spice"
POLE_FAULT = ROOT / "tests/faults/sense_regulator_pole_removed.patch"
# the kit's cap_cmim by the process specification's 1.5 fF/um2
CMIM_PF_PER_UM2 = 1.5e-3


@pytest.fixture(scope="module")
def schematic():
    if not NETLIST.is_file():
        pytest.skip("run make first")
    return NETLIST


def pmos_side(folder, netlist, corner, temp, vout, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"{spice.header(corner, temp)}\n.param vout={vout}\n{extra}\n")
    return regulator.side_figures(header, netlist, folder, "p")


def test_the_unity_gain_frequency_agrees_with_the_pair_into_the_capacitor(tmp_path, schematic):
    """Above the dominant pole the loop gain is the pair's gm into the capacitor on AP, through a follower.

    The pair's gm comes from the same operating point, so the hand value is gm / (2 pi C) with C the MIM's
    area at 1.5 fF/um2. The run is cut to 0.6 us, because only the AC figures are held.
    """
    header = tmp_path / "header.spice"
    header.write_text(f"{spice.header('tt', 27)}\n.param vout=1.65 tend=0.6u\n")
    deck = spice.command_deck(regulator.BENCH, header, tmp_path / "probed.spice")
    (tmp_path / "probed.spice").write_text(probe.sense_tian(schematic.read_text(), "p"))
    device = "@n.xdut.xsense.xpairp.xcore.xmb.nsg13_hv_nmos[gm]"
    deck = deck.replace("print ip_ma iout_ma out_v inp_v", f"let gm_us = {device}*1e6\nprint gm_us", 1)
    found = spice.run(deck, tmp_path / "run", ["gm_us", "ugf_mhz", "pm_deg"])

    side = load(ROOT / "designs/linamp/netlist.py", "linamp_netlist").SIZES["reg_cc_side"]
    hand_mhz = found["gm_us"] * 1e-6 / (2 * 3.14159265 * side * side * CMIM_PF_PER_UM2 * 1e-12) / 1e6
    assert found["ugf_mhz"] == pytest.approx(hand_mhz, rel=0.25)
    assert found["pm_deg"] > 60


def test_without_its_capacitor_the_ring_grows_where_the_margin_is_negative(tmp_path, schematic):
    """The transient and the Tian probe must agree on the sense of the loop's damping on the faulted copy.

    At ff, -40 C, 2.8 V its margin is under zero and the ring grows; at tt, 27 C, 1.65 V it is a few
    degrees and the ring decays.
    """
    netlist = patched_linamp(tmp_path, POLE_FAULT)
    assert "la_reg_cc" not in netlist.read_text(), "the netlist is not the patched one"

    cold = pmos_side(tmp_path / "cold", netlist, "ff", -40, 2.8)
    assert cold["pm_deg"] < 0
    assert cold["ring_ratio"] > 1

    warm = pmos_side(tmp_path / "warm", netlist, "tt", 27, 1.65)
    assert 0 < warm["pm_deg"] < 10
    assert warm["ring_ratio"] < 0.01
