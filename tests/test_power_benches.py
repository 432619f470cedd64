import re

import klayout.db as db
import pytest

from conftest import ROOT, run_with, schematic_sim
from timpa import tech

PORTS = ["D", "G", "GC", "S", "B", "X", "SD", "SX"]
DECKS = ("sense", "powerdrive")


def deck(name):
    """Parameters and instances (tag -> cell) of a primitive bench."""
    text = (ROOT / f"benches/primitives/{name}.sp").read_text()
    parameters = dict(re.findall(r"(\w+)=([^\s{}]+)", "\n".join(line for line in text.splitlines() if line.startswith(".param"))))
    instances = {words[0][1:]: words[-1] for words in (line.split() for line in text.splitlines()) if words and words[0].startswith("X")}
    return parameters, instances


def value(text):
    scale = {"m": 1e-3, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def arrays(cells):
    return {cell.name: cell for cell in cells if cell.subckt.ports == PORTS}


def drawn_fingers(folder, name):
    """Main and sense fingers counted in the layout, one per stripe of X and of SX under its line."""
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    top = layout.top_cell()
    vias = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Via2"])))
    pins = {line.split()[0]: line.split()[3:] for line in (folder / f"{name}.pins").read_text().splitlines()}
    counts = []
    for port in ("X", "SX"):
        box = db.DBox(*map(float, pins[port])).to_itype(layout.dbu)
        counts.append(len({via.bbox().center().x for via in vias.inside(db.Region(box)).each()}))
    return counts


@pytest.mark.parametrize("bench", DECKS)
def test_benches_hold_every_power_array(written, bench):
    _, cells = written
    _, instances = deck(bench)
    assert sorted(instances.values()) == sorted(arrays(cells))


@pytest.mark.parametrize("bench", DECKS)
def test_bench_ratings_are_the_generators(written, bench):
    _, cells = written
    parameters, instances = deck(bench)
    for tag, name in instances.items():
        rated = arrays(cells)[name].child.power["current_ma"]
        assert value(parameters[f"rating_{tag}"]) == pytest.approx(rated * 1e-3), name


def test_sense_ratio_is_the_drawn_ratio(written):
    folder, cells = written
    parameters, instances = deck("sense")
    for tag, name in instances.items():
        main, sense = drawn_fingers(folder, name)
        generator = arrays(cells)[name].child.power
        assert sense * generator["ratio"] == main, name
        assert int(parameters[f"ratio_{tag}"]) == main // sense, name


def test_sense_bench_on_the_schematic(written, tmp_path):
    """On the schematic netlists the sense and main devices differ only in finger count, so every array reads its design ratio."""
    folder, cells = written
    done = schematic_sim(folder, arrays(cells), "sense", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    runs = [line for line in done.stdout.splitlines() if line.startswith("sense tt ")]
    assert len(runs) == 6, done.stdout
    for line in runs:
        figures = dict(re.findall(r"(ratio_dev_pct_\w+)=(\S+?),", line))
        assert sorted(figures) == sorted(f"ratio_dev_pct_{tag}" for tag in deck("sense")[1]), line
        assert all(abs(float(value)) < 0.05 for value in figures.values()), line


ARRAYS = {"phv_array_100ma": (100e-3, 100), "phv_array_min": (0.04e-3, 1), "nhv_array_100ma": (100e-3, 100),
          "nhv_array_min": (0.1e-3, 1)}


def array_stand_ins(deviations, middle=1.65):
    """Arrays whose currents grow exponentially with the gate drive, the sense current off its ratio by the given percentage.

    The main current reaches the rating at a drive of middle volts.
    """
    parts = []
    for (cell, (rating, ratio)), deviation in zip(ARRAYS.items(), deviations):
        drive = "v(G,S)" if cell.startswith("n") else "v(S,G)"
        main = f"{rating}*exp(({drive} - {middle})/0.2)"
        sense = f"{main}/{ratio}*(1 + {deviation}/100)"
        ends = ("D S", "SD S") if cell.startswith("n") else ("S D", "S SD")
        parts.append(f".subckt {cell} D G GC S B X SD SX\nBD {ends[0]} I = {main}\nBSD {ends[1]} I = {sense}\n"
                     f".ends {cell}")
    return "\n".join(parts)


@pytest.mark.parametrize("deviations", [(0.5, -1.5, 0.2, 0.1), (-1.5, 0.5, 0.1, 0.2), (0.1, 0.2, 0.3, -0.4)])
def test_sense_bench_reads_each_ratio_and_the_worst(tmp_path, deviations):
    done, printed = run_with(tmp_path, "sense", array_stand_ins(deviations))
    assert done.returncode == 0, done.stdout + done.stderr
    for tag, deviation in zip(("p100", "pmin", "n100", "nmin"), deviations):
        assert printed[f"ratio_dev_pct_{tag}"] == pytest.approx(deviation, abs=1e-6), tag
    worst = max(deviations, key=abs)
    assert printed["ratio_err_pct"] == pytest.approx(abs(worst), abs=1e-6)
    assert printed["ratio_dev_pct"] == pytest.approx(worst, abs=1e-6)


def test_sense_bench_prints_no_worst_when_an_array_falls_short(tmp_path):
    """Arrays that never reach 2 % of their rating in the sweep leave nothing to judge."""
    done, printed = run_with(tmp_path, "sense", array_stand_ins((0.1, 0.1, 0.1, 0.1), middle=5))
    assert "does not reach its current within the sweep" in done.stdout
    assert "ratio_err_pct" not in printed and "ratio_dev_pct" not in printed
