import importlib.util
import math
import os
import re
from pathlib import Path

import pytest

from conftest import ROOT
from timpa import spice


def load_characterise():
    path = ROOT / "benches/devices/characterise.py"
    module_spec = importlib.util.spec_from_file_location("characterise", path)
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


characterise = load_characterise()
BenchError = characterise.BenchError
LENGTHS = characterise.LENGTHS_UM["minimum"]
DEVICES = f"""Vdd vdd 0 3.3
Xn dn gn 0 0 sg13_hv_nmos w={characterise.WIDTH_UM}u l={LENGTHS['n']}u ng={characterise.FINGERS}
Xp dp gp vdd vdd sg13_hv_pmos w={characterise.WIDTH_UM}u l={LENGTHS['p']}u ng={characterise.FINGERS}
"""
BIAS_PRINTED = {"vgs_n": 0.7, "vgs_p": 0.8, "id_n": 2e-3, "id_p": 2e-3,
                "gm_n": 0.027, "gm_p": 0.016, "cgg_n": 1.4e-12, "cgg_p": 1.4e-12}


def printed(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.fixture(scope="module")
def tt27(tmp_path_factory):
    """Every bench at tt and 27 C, through the script."""
    build = tmp_path_factory.mktemp("devices")
    return characterise.characterise(build, [("tt", 27)])[("tt", 27)]


# one point of each figure against a second computation

def test_drive_is_of_the_planned_order(tt27):
    assert tt27["drive"]["n"] == pytest.approx(168, rel=0.3)
    assert tt27["drive"]["p"] == pytest.approx(50, rel=0.3)


def test_vgs_against_a_feedback_bias(tt27, tmp_path):
    # the current sources fix each drain current, and a loop with a gain of 100 on the gate holds the drain
    # within a few mV of 1.65 V
    deck = f"""* vgs by feedback
{spice.header('tt', 27)}
Vref ref 0 {characterise.BIAS_VDS}
Vpref pref 0 {3.3 - characterise.BIAS_VDS}
Idn 0 dn {characterise.BIAS_A}
Egn gn 0 dn ref 100
Idp dp 0 {characterise.BIAS_A}
Egp gp 0 dp pref 100
{DEVICES}
.nodeset v(gn)=0.7 v(dn)={characterise.BIAS_VDS} v(gp)=2.5 v(dp)={3.3 - characterise.BIAS_VDS}
.control
op
let vgs_n = v(gn)
let vgs_p = v(vdd) - v(gp)
print vgs_n vgs_p
.endc
.end
"""
    found = spice.run(deck, tmp_path, ["vgs_n", "vgs_p"])
    for side in "np":
        assert tt27["bias_minimum"][side]["vgs"] == pytest.approx(found[f"vgs_{side}"], abs=1e-3)


def test_gm_against_a_finite_difference(tt27, tmp_path):
    vgs = {side: tt27["bias_minimum"][side]["vgs"] for side in "np"}
    step = 1e-3
    deck = f"""* gm by finite difference
{spice.header('tt', 27)}
Vdn dn 0 {characterise.BIAS_VDS}
Vdp dp 0 {3.3 - characterise.BIAS_VDS}
Vgn gn 0 {vgs['n'] - step}
Vgp vdd gp {vgs['p'] - step}
{DEVICES}
.control
op
let low_n = -i(Vdn)
let low_p = i(Vdp)
print low_n low_p
alter Vgn dc = {vgs['n'] + step}
alter Vgp dc = {vgs['p'] + step}
op
let high_n = -i(Vdn)
let high_p = i(Vdp)
print high_n high_p
.endc
.end
"""
    found = spice.run(deck, tmp_path, ["low_n", "low_p", "high_n", "high_p"])
    for side in "np":
        difference_ms = 1e3 * (found[f"high_{side}"] - found[f"low_{side}"]) / (2 * step)
        assert tt27["bias_minimum"][side]["gm"] == pytest.approx(difference_ms, rel=0.02)


def test_gate_capacitance_against_a_gate_ramp(tt27, tmp_path):
    vgs = {side: tt27["bias_minimum"][side]["vgs"] for side in "np"}
    swing, ramp = 0.02, 100e-9
    slope = swing / ramp
    deck = f"""* gate capacitance from a slow gate ramp
{spice.header('tt', 27)}
Vdn dn 0 {characterise.BIAS_VDS}
Vdp dp 0 {3.3 - characterise.BIAS_VDS}
Vgn gn 0 pwl(0 {vgs['n'] - swing / 2} {ramp} {vgs['n'] + swing / 2})
Vgp vdd gp pwl(0 {vgs['p'] - swing / 2} {ramp} {vgs['p'] + swing / 2})
{DEVICES}
.control
tran 0.5n {ramp}
meas tran current_n avg i(Vgn) from={0.3 * ramp} to={0.7 * ramp}
meas tran current_p avg i(Vgp) from={0.3 * ramp} to={0.7 * ramp}
let cgg_n = -current_n / {slope}
let cgg_p = -current_p / {slope}
print cgg_n cgg_p
.endc
.end
"""
    found = spice.run(deck, tmp_path, ["cgg_n", "cgg_p"])
    for side in "np":
        assert tt27["bias_minimum"][side]["cgg"] == pytest.approx(1e12 * found[f"cgg_{side}"], rel=0.03)


def kit_mismatch(device, name):
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
    values = re.findall(rf"^\.param\s+sg13g2_hv_{device}_{name}_mm\s*=\s*(\S+)\s*$", library.read_text(), re.M)
    assert len(values) == 1
    return float(values[0])


def test_pair_sigma_against_the_kit_parameters(tt27, tmp_path):
    # the mobility term enters the offset through Id / gm, taken from the nominal devices at the pair current
    size = (f"w={characterise.PAIR_WIDTH_UM}u l={characterise.PAIR_LENGTH_UM}u "
            f"ng={characterise.PAIR_FINGERS}")
    deck = f"""* gm of a pair device
{spice.header('tt', 27)}
Vdd vdd 0 3.3
In 0 n {characterise.PAIR_A}
Xn n n 0 0 sg13_hv_nmos {size}
Ip p 0 {characterise.PAIR_A}
Xp p p vdd vdd sg13_hv_pmos {size}
.control
op
let gm_n = @n.xn.nsg13_hv_nmos[gm]
let gm_p = @n.xp.nsg13_hv_pmos[gm]
print gm_n gm_p
.endc
.end
"""
    found = spice.run(deck, tmp_path, ["gm_n", "gm_p"])
    root_area = math.sqrt(characterise.PAIR_WIDTH_UM * characterise.PAIR_LENGTH_UM)
    for side, device in (("n", "nmos"), ("p", "pmos")):
        threshold_mv = 1e3 * kit_mismatch(device, "delvto") / root_area
        mobility_mv = 1e3 * kit_mismatch(device, "factuo") / root_area * characterise.PAIR_A / found[f"gm_{side}"]
        hand_mv = math.sqrt(2) * math.hypot(threshold_mv, mobility_mv)
        ratio = tt27["pairs"][side] / hand_mv
        # 40 samples give a sigma to about 11 %, so 1.3 is between two and three of those
        assert 1 / 1.3 < ratio < 1.3, f"{side}: {tt27['pairs'][side]:.3f} mV against {hand_mv:.3f} mV by hand"


# missing or garbled output

def test_a_missing_figure_fails():
    with pytest.raises(spice.SpiceError, match="id_p"):
        characterise.read("drive", "id_n = 0.168\n")
    text = "".join(f"offset_{side}{pair} = 1e-3\n" for side in "np" for pair in range(1, 41) if (side, pair) != ("n", 17))
    with pytest.raises(spice.SpiceError, match="offset_n17"):
        characterise.read("pairs", text)


def test_a_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="cgg_p"):
        characterise.read("bias_minimum", printed(BIAS_PRINTED | {"cgg_p": "nan"}))
    with pytest.raises(spice.SpiceError, match="gm_n"):
        characterise.read("bias_power", printed(BIAS_PRINTED | {"gm_n": "2.7e-02,0.0e+00"}))
    with pytest.raises(spice.SpiceError, match="twice"):
        characterise.read("drive", "id_n = 0.168\nid_p = 0.05\nid_n = 0.168\n")


def test_a_failed_run_fails_the_script(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    output = tmp_path / "devices.rst"
    assert characterise.main(tmp_path / "build", output) == 1
    assert not output.exists()
    with pytest.raises(BenchError, match="pairs at tt 27 C: ngspice did not start"):
        characterise.characterise(tmp_path / "build", [("tt", 27)])


def test_a_wrong_kit_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        characterise.deck("drive", "nokit", 27)


# limits and figures of the script

@pytest.mark.parametrize("factor, passes", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_bias_current_limit(factor, passes):
    values = BIAS_PRINTED | {"id_p": 2e-3 * factor}
    if passes:
        assert characterise.bias_figures(values)["p"]["vgs"] == 0.8
    else:
        with pytest.raises(BenchError, match="PMOS carries"):
            characterise.bias_figures(values)


def test_bias_figures_must_be_positive():
    with pytest.raises(BenchError, match="NMOS gm"):
        characterise.bias_figures(BIAS_PRINTED | {"gm_n": -0.027})
    with pytest.raises(BenchError, match="PMOS cgg"):
        characterise.bias_figures(BIAS_PRINTED | {"cgg_p": -1.4e-12})
    figures = characterise.bias_figures(BIAS_PRINTED)
    assert figures["n"] == pytest.approx({"vgs": 0.7, "gm": 27, "cgg": 1.4})


def test_drive_must_be_positive():
    assert characterise.drive_figures({"id_n": 0.168, "id_p": 0.05}) == pytest.approx({"n": 168, "p": 50})
    with pytest.raises(BenchError, match="PMOS drain current"):
        characterise.drive_figures({"id_n": 0.168, "id_p": -0.05})
    with pytest.raises(BenchError, match="NMOS drain current"):
        characterise.drive_figures({"id_n": 0.0, "id_p": 0.05})


def test_pair_sigma_divides_by_n_less_one():
    values = {f"offset_n{pair}": (-1) ** pair * 1e-3 for pair in range(1, 41)}
    values |= {f"offset_p{pair}": 2e-3 + (-1) ** pair * 3e-3 for pair in range(1, 41)}
    figures = characterise.pair_figures(values)
    assert figures["n"] == pytest.approx(math.sqrt(40 / 39))
    assert figures["p"] == pytest.approx(3 * math.sqrt(40 / 39))


def test_difference_from_the_plan_in_both_orders():
    assert characterise.difference(110, 100) == pytest.approx(10)
    assert characterise.difference(100, 110) == pytest.approx(-100 / 11)
    assert characterise.planned("gm", ("tt", 27), "n", 29.7) == "27 (+10 %)"
    assert characterise.planned("gm", ("tt", 27), "p", 14.4) == "16 (-10 %)"
    assert characterise.planned("vgs", ("tt", 27), "p", 0.7989) == "0.80 (+0 %)"
    assert characterise.planned("gm", ("ss", 27), "n", 29.7) == ""


def test_document_names_its_generator_and_places_the_plan():
    bias = {side: {"vgs": 0.7, "gm": 27.0, "cgg": 1.4} for side in "np"}
    results = {(corner, temp): {"drive": {"n": 150.0, "p": 40.0}, "bias_minimum": bias, "bias_power": bias,
                                "pairs": {"n": 2.0, "p": 1.4}}
               for corner in spice.CORNERS for temp in spice.TEMPERATURES}
    text = characterise.document(results)
    assert text.splitlines()[0] == (".. generated by python3 benches/devices/characterise.py; "
                                    "edit the generator, not this file")
    drive = text.split(".. list-table:: Drain current")[1].split("\n\n")[1]
    rows = drive.split("   * - ")[2:]
    assert len(rows) == 9
    assert "116 (+29 %)" in rows[5] and rows[5].startswith("ss\n     - 125")
    assert "168 (-11 %)" in rows[1] and "(" not in rows[0] + rows[2]
