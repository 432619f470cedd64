import re
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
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
    names = sorted(arrays(cells))
    configuration = tmp_path / "sense.toml"
    configuration.write_text(
        f'include = "signoff/primitives.limits.toml"\nname = "sense_schematic"\n\n[library]\ncells = {names!r}\n'
        f'layout = ""\nschematic = "{folder}/{{cell}}.spice"\nparasitics = "rc"\n\n'
        '[[bench]]\nname = "sense"\ndeck = "benches/primitives/sense.sp"\n'.replace("'", '"'))
    done = subprocess.run(["signoff", "sim", str(configuration), "sense", "--schematic", "--corner", "tt", "--samples", "0"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    runs = [line for line in done.stdout.splitlines() if line.startswith("sense tt ")]
    assert len(runs) == 6, done.stdout
    for line in runs:
        figures = dict(re.findall(r"(ratio_dev_pct_\w+)=(\S+?),", line))
        assert sorted(figures) == sorted(f"ratio_dev_pct_{tag}" for tag in deck("sense")[1]), line
        assert all(abs(float(value)) < 0.05 for value in figures.values()), line
