import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
WRDATA = CASES / "linamp_loop_wrdata.txt"


def load_plots():
    spec = importlib.util.spec_from_file_location("linamp_plots", ROOT / "benches/linamp/plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_plots()


def runs(tmp_path, offsets, corner="tt"):
    """A sign-off spec folder whose offset bench left one log for each sample."""
    for number, value in enumerate(offsets, 1):
        folder = tmp_path / "spec/offset" / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"Circuit: linamp offset\nvos_mv = {value}\nvos_abs_mv = 0\n")
    return tmp_path / "spec"


# offset samples

def test_offsets_by_hand(tmp_path):
    samples = plots.read_offsets(runs(tmp_path, ["-2.0", "-1.0", "0.0", "1.0", "2.0"]))
    assert [sample["value"] for sample in samples] == [-2.0, -1.0, 0.0, 1.0, 2.0]
    mean, sigma = plots.offset_statistics([sample["value"] for sample in samples])
    assert mean == pytest.approx(0.0)
    assert 3 * sigma == pytest.approx(4.743416490252569)


def test_samples_in_number_order(tmp_path):
    samples = plots.read_offsets(runs(tmp_path, [str(value) for value in range(12)]))
    assert [sample["sample"] for sample in samples] == list(range(1, 13))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.read_offsets(tmp_path / "spec")


def test_no_sample_runs_fail(tmp_path):
    (tmp_path / "spec/offset/tt_vout_1.65").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="no mismatch sample runs"):
        plots.read_offsets(tmp_path / "spec")


def test_missing_log_fails(tmp_path):
    spec = runs(tmp_path, ["1.0", "2.0"])
    (spec / "offset/tt_sample_2/run.log").unlink()
    with pytest.raises(plots.PlotError, match="no such log"):
        plots.read_offsets(spec)


@pytest.mark.parametrize("garbled", ["1.0.0", "nan", "inf", "1mV"])
def test_garbled_value_fails(tmp_path, garbled):
    with pytest.raises(plots.PlotError, match="tt_sample_2"):
        plots.read_offsets(runs(tmp_path, ["1.0", garbled]))


def test_log_without_offset_fails(tmp_path):
    spec = runs(tmp_path, ["1.0", "2.0"])
    (spec / "offset/tt_sample_1/run.log").write_text("Error: no such vector vos_mv\n")
    with pytest.raises(plots.PlotError, match="0 lines of vos_mv"):
        plots.read_offsets(spec)


def test_two_corners_fail(tmp_path):
    spec = runs(tmp_path, ["1.0", "2.0"])
    runs(tmp_path, ["3.0"], corner="ss")
    with pytest.raises(plots.PlotError, match="more than one corner"):
        plots.read_offsets(spec)


def test_one_sample_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no spread"):
        plots.read_offsets(runs(tmp_path, ["1.0"]))


# wrdata output

def test_response_by_hand():
    frequency, magnitude_db, phase_deg = plots.read_response(WRDATA, "loop")
    assert list(frequency) == [1e3, 1e4, 1e5, 1e6]
    assert list(magnitude_db) == pytest.approx([20 * math.log10(math.sqrt(2)), 0.0, 20.0, -20.0])
    assert magnitude_db[0] == pytest.approx(3.01, abs=0.005)

    # the phase is continuous, so it goes on below -180 deg
    assert list(phase_deg) == pytest.approx([45.0, -90.0, -180.0, -270.0])


def test_real_vector(tmp_path):
    path = tmp_path / "follower.txt"
    path.write_text(" frequency       follower\n 1e3  1.0\n 1e6  0.5\n")
    frequency, magnitude_db, phase_deg = plots.read_response(path, "follower")
    assert list(magnitude_db) == pytest.approx([0.0, 20 * math.log10(0.5)])
    assert list(phase_deg) == pytest.approx([0.0, 0.0])


@pytest.mark.parametrize("old, new, message", [
    (" 1.00000000e+04  0.00000000e+00 -1.00000000e+00", " 1.00000000e+04  0.00000000e+00 -1.0x", "line 3: not a number"),
    (" 1.00000000e+04  0.00000000e+00 -1.00000000e+00", " 1.00000000e+04  0.00000000e+00", "line 3: 2 columns"),
    (" 1.00000000e+04", " 1.00000000e+07", "not positive and rising"),
    ("frequency       loop            loop", "frequency       tv              tv", "is not frequency and loop"),
    (" 1.00000000e+04  0.00000000e+00 -1.00000000e+00", " 1.00000000e+04  0.00000000e+00  nan", "not a finite"),
])
def test_garbled_wrdata_fails(tmp_path, old, new, message):
    text = WRDATA.read_text()
    assert old in text
    path = tmp_path / "loop.txt"
    path.write_text(text.replace(old, new))
    with pytest.raises(plots.PlotError, match=message):
        plots.read_response(path, "loop")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="ngspice wrote no loop"):
        plots.read_response(tmp_path / "loop.txt", "loop")


# loop deck

def test_deck_sets_point_and_writes_vectors(monkeypatch):
    monkeypatch.setattr(plots.spice, "header", lambda corner, temp: f"* header {corner} {temp}")
    text = plots.deck("linamp.spice", 2.8, -0.1)
    lines = text.splitlines()
    assert lines[0] == plots.BENCH.read_text().splitlines()[0]
    assert lines[1] == "* header tt 27"
    assert ".param vout=2.8 iout=-0.1 code=16" in lines
    assert text.index("wrdata loop.txt loop") < text.index(".endc")
    assert text.index("set wr_vecnames") < text.index("wrdata follower.txt follower")


def test_deck_without_defaults_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots.spice, "header", lambda corner, temp: "* header")
    bench = tmp_path / "loop.sp"
    bench.write_text(plots.BENCH.read_text().replace(".param vout=", ".param vin="))
    with pytest.raises(plots.PlotError, match="vout default"):
        plots.deck("linamp.spice", 1.65, 0.0, bench)


# plots

def fake_points():
    import numpy
    frequency = numpy.logspace(0, 10, 401)
    points = []
    for vout in plots.VOUTS:
        for iout in plots.IOUTS:
            loop = 1e5 / (1j * frequency / 100 + 1) / (1j * frequency / 3e7 + 1)
            loop_db, loop_deg = plots.bode(loop)
            follower_db, _ = plots.bode(loop / (1 + loop))
            figures = {"ugf_mhz": 10.0, "pm_deg": 60.0, "f3db_mhz": 20.0, "gain_db": 100.0}
            points.append({"vout": vout, "iout": iout, "figures": figures, "frequency": frequency,
                           "loop_db": loop_db, "loop_deg": loop_deg, "follower_db": follower_db})
    return points


def test_plots_written(tmp_path):
    pytest.importorskip("matplotlib")
    loop_png = tmp_path / "loop.png"
    plots.plot_loop(fake_points(), ROOT / "build/linamp/linamp.spice", loop_png)
    offset_png = tmp_path / "offset.png"
    spec = runs(tmp_path, ["-2.0", "-1.0", "0.0", "1.0", "2.0"])
    plots.plot_offset(plots.read_offsets(spec), spec, offset_png)
    for path in (loop_png, offset_png):
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
