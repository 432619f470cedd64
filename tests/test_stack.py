import importlib.util
import os
import stat

import pytest

from conftest import ROOT
from timpa import spice
from timpa.analysis.oppoint import OpPointError, StackPoint, read_stack, write_stack


def load_bench():
    spec = importlib.util.spec_from_file_location("stack_bench", ROOT / "benches/devices/stack.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

# the comparison point: PMOS stack at tt, 27 C, 1.65 V and +100 mA
POINT = ("p", "tt", 27, 1.65, 100)
DEVICES = """Vdd vdd 0 3.3
XMP x g vdd vdd sg13_hv_pmos w=8000u l=0.5u ng=800
XMPC out 0 x vdd sg13_hv_pmos w=8000u l=0.5u ng=800
"""
TIGHT = ".option reltol=1e-7 abstol=1e-15 vntol=1e-10"


@pytest.fixture(scope="module")
def point(tmp_path_factory):
    return bench.measure(*POINT, tmp_path_factory.mktemp("point"))


@pytest.fixture(scope="module")
def direct(point, tmp_path_factory):
    """DC operating points at the found gate voltage and on either side of it, in gate and in OUT."""
    gate = 3.3 - point.vgs
    steps = {"mid": (gate, 1.65), "gate_low": (gate - 2e-3, 1.65), "gate_high": (gate + 2e-3, 1.65),
             "out_low": (gate, 1.63), "out_high": (gate, 1.67)}
    control = ["set numdgt=12"]
    for name, (vg, vout) in steps.items():
        control += [f"alter vg dc = {vg!r}", f"alter vout dc = {vout!r}", "op", f"let i_{name} = i(vout)",
                    f"print i_{name}"]
        if name == "mid":
            control += ["let v_x = v(x)", "let v_out = v(out)", "print v_x v_out"]
    deck = "\n".join(["stack operating points", spice.header("tt", 27), TIGHT, DEVICES, "Vout out 0 1.65",
                      f"Vg g 0 {gate!r}", ".control", *control, ".endc", ".end", ""])
    names = [f"i_{name}" for name in steps] + ["v_x", "v_out"]
    return spice.run(deck, tmp_path_factory.mktemp("direct"), names)


def ramp(tmp_path, source, node, level, rise):
    """Capacitance in pF from the current through a 0 V source as node ramps 10 mV about level and back.

    The currents half way up and half way down are taken at the same voltage, so their difference leaves out
    the conductive part.
    """
    low, high = level - 0.005, level + 0.005
    deck = "\n".join([
        "stack ramp", spice.header("tt", 27), TIGHT, DEVICES, source,
        f"Vramp ramp 0 pwl(0 {low!r} {rise!r} {high!r} {2 * rise!r} {low!r})",
        f"Vsense ramp {node} 0",
        ".control", f"tran {rise / 500!r} {2 * rise!r}", "linearize i(vsense)",
        "let t_up = time[250]", "let t_down = time[750]",
        f"let c_pf = 1e12*(i(vsense)[250] - i(vsense)[750])/(2*{0.01 / rise!r})", "print c_pf t_up t_down",
        ".endc", ".end", ""])
    figures = spice.run(deck, tmp_path, ["c_pf", "t_up", "t_down"])
    assert (figures["t_up"], figures["t_down"]) == pytest.approx((rise / 2, 1.5 * rise))
    return figures["c_pf"]


def test_vgs_sets_the_current(point, direct):
    assert point.i_ma == pytest.approx(102, rel=1e-3)
    assert 1e3 * direct["i_mid"] == pytest.approx(102, rel=2e-3)


def test_gm_against_operating_points(point, direct):
    slope = (direct["i_gate_high"] - direct["i_gate_low"]) / 4e-3
    assert slope < 0
    assert point.gm_s == pytest.approx(-slope, rel=0.01)


def test_go_against_operating_points(point, direct):
    drawn = -(direct["i_out_high"] - direct["i_out_low"]) / 0.04
    assert drawn > 0
    assert point.go_s == pytest.approx(drawn, rel=0.01)


def test_drop_against_its_nodes(point, direct):
    assert direct["v_out"] == pytest.approx(1.65)
    assert point.drop_v == pytest.approx(direct["v_x"] - direct["v_out"], rel=1e-3)


def test_cgate_against_a_ramp(point, tmp_path):
    source = "Vout out 0 1.65"
    measured = ramp(tmp_path, source, "g", 3.3 - point.vgs, 1e-6)
    assert point.cgate_pf == pytest.approx(measured, rel=0.01)


def test_cout_against_a_ramp(point, tmp_path):
    source = f"Vg g 0 {3.3 - point.vgs!r}"
    measured = ramp(tmp_path, source, "out", 1.65, 1e-6)
    assert point.cout_pf == pytest.approx(measured, rel=0.01)



def sample(**figures):
    values = dict(side="p", corner="ss", temp=125, vout=2.8, iout_ma=100, w_um=8000, l_um=0.5, i_ma=102, vgs=1.4,
                  gm_s=0.1, go_s=0.05, cgate_pf=18, cout_pf=76, drop_v=0.05)
    return StackPoint(**{**values, **figures})


@pytest.mark.parametrize("name, figures, passed", [
    ("gm", {"gm_s": 0.0499}, False),
    ("gm", {"gm_s": 0.0501}, True),
    ("go", {"go_s": 0.1001}, False),
    ("go", {"go_s": 0.0999}, True),
    ("drop", {"drop_v": 0.1001}, False),
    ("drop", {"drop_v": 0.0999}, True),
])
def test_limits_just_either_side(name, figures, passed):
    point = sample(**figures)
    assert bench.check(point)[name] == (next(iter(figures.values())), passed)
    assert bench.meets(point, (name,)) is passed


def test_drop_is_not_a_loop_limit():
    assert bench.meets(sample(drop_v=0.2))
    assert not bench.meets(sample(drop_v=0.2), ("gm", "go", "drop"))


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_size_in_either_order(order):
    candidates = [(700, None), (820, sample(go_s=0.102)), (840, sample(go_s=0.099)), (860, sample(gm_s=0.049)),
                  (880, sample()), (900, sample(drop_v=0.11))]
    assert bench.smallest(candidates[::order]) == 840
    assert bench.smallest(candidates[::order], ("gm", "go", "drop")) == 840
    passing = [(900, sample()), (880, sample())]
    assert bench.smallest(passing[::order]) == 880
    assert bench.smallest([(820, sample(go_s=0.102)), (700, None)][::order]) is None


FIGURES = {"full_ma": 200.0, "i_ma": 102.0, "vgs": 1.4, "drop_v": 0.05, "gm_s": 0.1, "cgate_pf": 18.0,
           "go_s": 0.05, "cout_pf": 76.0}


@pytest.mark.parametrize("figures, reached", [
    ({"i_ma": 102 * 1.0011}, False),
    ({"i_ma": 102 * 1.0009}, True),
    ({"i_ma": 102 * 0.9989}, False),
    ({"i_ma": 102 * 0.9991}, True),
    ({"full_ma": 102 * 0.9989}, False),
    ({"full_ma": 102 * 0.9991}, True),
    ({"vgs": 3.3001}, False),
    ({"vgs": 3.2999}, True),
    ({"vgs": -0.0001}, False),
])
def test_current_and_gate_range(figures, reached):
    condition = ("p", "ss", 125, 2.8, 100)
    if reached:
        bench.reached(*condition, {**FIGURES, **figures})
        return
    with pytest.raises(bench.Unreached, match=r"p stack at ss, 125 C, 2.8 V, \+100 mA"):
        bench.reached(*condition, {**FIGURES, **figures})


def test_targets():
    assert [bench.target_ma("p", iout) for iout in (-100, 0, 100)] == [2, 2, 102]
    assert [bench.target_ma("n", iout) for iout in (-100, 0, 100)] == [102, 2, 2]


def test_a_stack_too_small_is_named(tmp_path):
    with pytest.raises(bench.Unreached, match=r"p stack of 200 fingers at ss, 125 C, 2.8 V, \+100 mA: .* short of 102 mA"):
        bench.measure("p", "ss", 125, 2.8, 100, tmp_path, fingers=200)


def fake_ngspice(tmp_path, monkeypatch, text, status=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "output").write_text(text)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{folder / 'output'}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def printed(**changes):
    lines = [f"{name} = {changes.get(name, value)}" for name, value in FIGURES.items() if changes.get(name) != ""]
    return "\n".join(lines) + "\n"


def test_fake_ngspice_output_is_read(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, printed())
    point = bench.measure("p", "ss", 125, 2.8, 100, tmp_path / "run")
    assert (point.gm_s, point.go_s, point.cout_pf) == (0.1, 0.05, 76.0)


@pytest.mark.parametrize("text, status", [
    (printed(cout_pf=""), 0),
    (printed(gm_s="nan"), 0),
    (printed(go_s="1.2e-3x"), 0),
    (printed(drop_v="0.05 V"), 0),
    (printed() + "gm_s = 0.1\n", 0),
    ("", 0),
    (printed(), 1),
])
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, text, status):
    fake_ngspice(tmp_path, monkeypatch, text, status)
    with pytest.raises(spice.SpiceError):
        bench.measure("p", "ss", 125, 2.8, 100, tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="did not start"):
        bench.measure("p", "ss", 125, 2.8, 100, tmp_path / "run")


def test_stack_file_round_trip(tmp_path):
    points = [sample(), sample(side="n", vout=0.5, iout_ma=-100, w_um=4000, l_um=0.6)]
    write_stack(tmp_path / "stack.csv", points, "test")
    read = read_stack(tmp_path / "stack.csv")
    assert sorted(read) == sorted(point.key for point in points)
    assert read[points[1].key].gm_s == pytest.approx(0.1)


@pytest.mark.parametrize("old, new", [
    (",0.1,0.05,", ",abc,0.05,"),
    (",0.1,0.05,", ",nan,0.05,"),
    (",0.1,0.05,", ",-0.1,0.05,"),
    (",0.1,0.05,", ",0.1,"),
    ("side,corner", "side,process"),
    ("\np,ss", "\nq,ss"),
    ("\np,ss", "\np,nokit"),
])
def test_garbled_stack_file_fails(tmp_path, old, new):
    path = tmp_path / "stack.csv"
    write_stack(path, [sample()], "test")
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(OpPointError):
        read_stack(path)


def test_repeated_or_empty_stack_file_fails(tmp_path):
    path = tmp_path / "stack.csv"
    write_stack(path, [sample(), sample()], "test")
    with pytest.raises(OpPointError, match="repeats"):
        read_stack(path)
    write_stack(path, [], "test")
    with pytest.raises(OpPointError):
        read_stack(path)
    path.write_text("")
    with pytest.raises(OpPointError):
        read_stack(path)


def test_missing_stack_file_fails(tmp_path):
    with pytest.raises(OpPointError, match="no such"):
        read_stack(tmp_path / "stack.csv")


def test_generated_files_hold_the_grid():
    points = read_stack(ROOT / "doc/output_stage.csv")
    assert sorted(points) == sorted(bench.grid())
    assert (ROOT / "doc/output_stage.csv").read_text().startswith(f"# generated by {bench.COMMAND};")
    assert (ROOT / "doc/output_stage.rst").read_text().startswith(f".. generated by {bench.COMMAND};")
    for point in points.values():
        assert point.i_ma == pytest.approx(bench.target_ma(point.side, point.iout_ma), rel=bench.CURRENT_TOLERANCE)
