import math
from pathlib import Path

import pytest

from timpa.analysis import grid
from timpa.analysis.oppoint import OpPointError, StackPoint, read_stack, write_stack

ROOT = Path(__file__).resolve().parent.parent
CHOICE = ROOT / "designs/linamp/loop.toml"


def point(side, corner="tt", temp=27.0, vout=1.65, iout=0.0, **values):
    figures = dict(w_um=8000.0, l_um=0.5, i_ma=2.0, vgs=1.0, gm_s=0.06, go_s=0.01, cgate_pf=12.0, cout_pf=4.0,
                   drop_v=0.05)
    figures.update(values)
    return StackPoint(side, corner, temp, vout, iout, **figures)


@pytest.mark.parametrize("name, value, misses", [
    ("f3db_mhz", 9.99, True), ("f3db_mhz", 10.01, False),
    ("pm_deg", 44.9, True), ("pm_deg", 45.1, False),
    ("pm_deg", math.nan, True),
    ("minor_gain", 29.9, True), ("minor_gain", 30.1, False),
    ("minor_pm_deg", 44.9, True), ("minor_pm_deg", 45.1, False),
    ("minor_pm_deg", math.nan, True),
])
def test_rows_just_past_each_limit(name, value, misses):
    row = {"f3db_mhz": 20.0, "pm_deg": 60.0, "minor_gain": 40.0, "minor_pm_deg": 60.0, name: value}
    assert (name in grid.judge(row)) == misses


@pytest.mark.parametrize("values", [(50.0, 40.0), (40.0, 50.0)])
def test_least_in_both_orders(values):
    rows = [{"pm_deg": value, "tag": number} for number, value in enumerate(values)]
    assert grid.least(rows, "pm_deg")["pm_deg"] == 40.0


def test_nan_counts_as_least():
    rows = [{"pm_deg": 40.0}, {"pm_deg": math.nan}]
    assert math.isnan(grid.least(rows, "pm_deg")["pm_deg"])


def test_minor_loop_holds_the_smaller_side():
    assert grid.shares(100.0) == (0.0, 1.0)
    assert grid.shares(-100.0) == (1.0, 0.0)
    assert grid.shares(0.0) == (0.5, 0.5)


def test_loop_takes_units_from_choice_and_stacks():
    choice = grid.read_choice(CHOICE)
    loop = grid.loop_at(choice, point("p", cgate_pf=12.0, cout_pf=4.0, gm_s=0.07),
                        point("n", cgate_pf=6.0, cout_pf=3.0, go_s=0.02))
    assert loop.gm_ea == pytest.approx(choice["ea"]["gm_us"] * 1e-6)
    assert loop.c_pg == pytest.approx((choice["driver_p"]["out_pf"] + 12.0) * 1e-12)
    assert loop.c_ng == pytest.approx((choice["driver_n"]["out_pf"] + 6.0) * 1e-12)
    assert loop.c_out == pytest.approx(7e-12)
    assert (loop.gm_p, loop.go_n) == (0.07, 0.02)
    assert loop.cm1 == pytest.approx(choice["comp"]["cm1_pf"] * 1e-12)
    assert loop.minor_hz == pytest.approx(choice["minor"]["pole_mhz"] * 1e6)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("[ea\n", "Expected"),
    ("[ea]\ngm_us = 200\n", "out_ms must be a number"),
    ('[ea]\ngm_us = "200u"\nout_ms = 1\nout_pf = 1\n', "gm_us must be a number"),
    ("[ea]\ngm_us = 200\nout_ms = 1\nout_pf = 1\nextra = 2\n", "unknown key extra"),
    ("[bias]\n", "unknown table"),
])
def test_bad_choice_fails(tmp_path, text, message):
    path = tmp_path / "loop.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(grid.ChoiceError, match=message):
        grid.read_choice(path)


def test_missing_stack_point_is_named():
    points = {item.key: item for item in [point("p", "tt", -40.0, 0.5, -100.0)]}
    with pytest.raises(OpPointError, match="no n stack point at tt, -40 C, 0.5 V, -100 mA"):
        grid.evaluate(grid.read_choice(CHOICE), points)


def test_garbled_stack_file_fails_and_writes_nothing(tmp_path, capsys):
    stacks = tmp_path / "stacks.csv"
    write_stack(stacks, [point("p"), point("n")], "a test")
    stacks.write_text(stacks.read_text().replace("0.06", "sixty"))
    output = tmp_path / "grid.rst"
    assert grid.main([str(CHOICE), str(stacks), str(output)]) == 1
    assert "not a number" in capsys.readouterr().err
    assert not output.exists()


def test_missing_stack_file_fails(tmp_path, capsys):
    output = tmp_path / "grid.rst"
    assert grid.main([str(CHOICE), str(tmp_path / "none.csv"), str(output)]) == 1
    assert "no such operating-point file" in capsys.readouterr().err
    assert not output.exists()


def test_committed_grid_follows_its_inputs():
    """The table in the analysis document is what the grid gives on the committed choice and stack points."""
    stacks = ROOT / "doc/output_stage.csv"
    rows = grid.evaluate(grid.read_choice(CHOICE), read_stack(stacks))
    assert len(rows) == 81
    command = "python3 -m timpa.analysis.grid designs/linamp/loop.toml doc/output_stage.csv doc/loop_grid.rst"
    assert (ROOT / "doc/loop_grid.rst").read_text() == grid.document(rows, command)
