import tomllib

import klayout.db as db
import pytest

from conftest import ROOT, wider_than_slit_free
from timpa import tech

MODELS = set(tech.DEVICES)

# model, total w (um), l (um), fingers, nets in D G S B order
EXPECTED = {
    "nhv_min": [("sg13_hv_nmos", 0.3, 0.45, 1, "D G S B")],
    "nhv_min_guard": [("sg13_hv_nmos", 0.3, 0.45, 1, "D G S B")],
    "nhv_10x10_guard": [("sg13_hv_nmos", 100, 0.45, 10, "D G S B")],
    "nhv_power": [("sg13_hv_nmos", 25, 0.6, 5, "D G S B"), ("sg13_hv_nmos", 5, 0.6, 1, "D S S B")],
    "phv_min": [("sg13_hv_pmos", 0.3, 0.4, 1, "D G S B")],
    "phv_min_guard": [("sg13_hv_pmos", 0.3, 0.4, 1, "D G S B")],
    "phv_10x10_guard": [("sg13_hv_pmos", 100, 0.4, 10, "D G S B")],
    "phv_power": [("sg13_hv_pmos", 80, 0.5, 8, "D G S B")],
    "nlv_min": [("sg13_lv_nmos", 0.3, 0.13, 1, "D G S B")],
    "plv_min": [("sg13_lv_pmos", 0.3, 0.13, 1, "D G S B")],
    "nhv_odd_wide_ring": [("sg13_hv_nmos", 7.05, 1.0, 3, "D G S B"), ("sg13_hv_nmos", 2.35, 1.0, 1, "D S S B")],
    "phv_rated_guard": [("sg13_hv_pmos", 70, 0.4, 7, "D G S B"), ("sg13_hv_pmos", 10, 0.4, 1, "D S S B")],
    "nlv_rated": [("sg13_lv_nmos", 1.28, 0.135, 2, "D G S B")],
    "plv_long_guard": [("sg13_lv_pmos", 4, 2.0, 4, "D G S B")],
    "phv_70ma_guard": [("sg13_hv_pmos", 1200, 0.5, 120, "D G S B")],
    "nhv_150ma": [("sg13_hv_nmos", 1100, 0.6, 220, "D G S B")],
}

# main, cascode, sense and sense cascode
STACK = ("X G S B", "D GC X B", "SX G S B", "SD GC SX B")
for name, model, w, l, main, sense in (
    ("nhv_array_min", "sg13_hv_nmos", 0.3, 0.45, 8, 8),
    ("phv_array_min", "sg13_hv_pmos", 0.3, 0.4, 8, 8),
    ("phv_array_100ma", "sg13_hv_pmos", 10, 0.5, 800, 8),
    ("nhv_array_100ma", "sg13_hv_nmos", 5, 0.6, 800, 8),
):
    EXPECTED[name] = [(model, w * count, l, count, nets) for count, nets in zip((main, main, sense, sense), STACK)]

# pairs: A and B of each row, each unit two fingers
for polarity, model, w, l, units_per_row, rows in (
    ("n", "sg13_hv_nmos", 0.3, 0.45, 2, 1),
    ("p", "sg13_hv_pmos", 0.3, 0.4, 2, 1),
    ("n", "sg13_hv_nmos", 5, 1, 2, 2),
    ("p", "sg13_hv_pmos", 5, 1, 2, 2),
):
    name = f"{polarity}hv_pair_{'min' if rows == 1 else 'linamp'}"
    fingers = 2 * units_per_row
    EXPECTED[name] = [(model, w * fingers, l, fingers, nets) for _ in range(rows) for nets in ("DA GA S B", "DB GB S B")]

# mirrors: reference, its cascode, output and its cascode
for polarity, model in (("n", "sg13_hv_nmos"), ("p", "sg13_hv_pmos")):
    for size, w, l, reference, output in (("min", 0.3, 0.45 if polarity == "n" else 0.4, 2, 4), ("1to1", 1, 2, 4, 4),
                                          ("1to4", 2, 2, 2, 8)):
        name = f"{polarity}hv_mirror_{size}"
        core = f"{name}_core"
        nets = (f"{core}/XR IN S B", f"IN CASB {core}/XR B", f"{core}/XO IN S B", f"OUT CASB {core}/XO B")
        EXPECTED[name] = [(model, w * count, l, count, wired) for count, wired in zip((reference, reference, output, output), nets)]

# passive arrays, whose netlists tests/test_passives.py holds
PASSIVE = ["rppd_min", "rppd_1to4", "cmim_min", "cmim_2p", "cmim_2x4p", "cmim_1to2"]
EVERY = sorted(EXPECTED) + PASSIVE

RINGED = [name for name in EVERY if any(word in name for word in ("_guard", "_ring", "_array", "_pair", "_mirror", "rppd_"))]


def number(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def parse(path):
    """Subcircuits of a netlist: name -> (ports, device and instance lines split into words)."""
    found, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0] == ".ends":
            assert words[1:] in ([], [current]), line
            current = None
        else:
            assert current is not None, f"{path}: line outside a subcircuit: {line}"
            found[current][1].append(words)
    return found


def flatten(subckts, name, nets):
    ports, lines = subckts[name]
    mapping = dict(zip(ports, nets))
    devices = []
    for words in lines:
        sizes = [word for word in words if "=" in word]
        plain = [word for word in words if "=" not in word]
        target = plain[-1]
        wired = [mapping.get(net, f"{name}/{net}") for net in plain[1:-1]]
        if target in MODELS:
            devices.append((target, dict(word.split("=") for word in sizes), wired))
        else:
            assert target in subckts, f"{target} is neither a kit device nor a subcircuit"
            devices += flatten(subckts, target, wired)
    return devices


def test_configuration_lists_every_instance(written):
    _, cells = written
    configuration = tomllib.loads((ROOT / "signoff/primitives.toml").read_text())
    assert sorted(configuration["library"]["cells"]) == sorted(cell.name for cell in cells)
    assert configuration["library"]["parasitics"] == "rc"
    assert sorted(EVERY) == sorted(cell.name for cell in cells)
    assert sorted(RINGED) == sorted(cell.name for cell in cells if hasattr(cell, "ring"))


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_netlist(written, name):
    folder, _ = written
    subckts = parse(folder / f"{name}.spice")
    ports = subckts[name][0]
    pins = [line.split()[0] for line in (folder / f"{name}.pins").read_text().splitlines()]
    assert ports == pins
    devices = flatten(subckts, name, ports)
    assert len(devices) == len(EXPECTED[name])
    for (model, sizes, nets), (want_model, want_w, want_l, want_ng, want_nets) in zip(devices, EXPECTED[name]):
        assert model == want_model
        assert number(sizes["w"]) == pytest.approx(want_w)
        assert number(sizes["l"]) == pytest.approx(want_l)
        assert int(sizes["ng"]) == want_ng
        assert sizes["m"] == "1"
        assert nets == want_nets.split()


def read_top(folder, name):
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    return layout, layout.top_cell()


@pytest.mark.parametrize("name", EVERY)
def test_pins_are_labelled_on_metal_inside_the_cell(written, name):
    folder, _ = written
    layout, top = read_top(folder, name)
    assert top.name == name
    lines = [line.split() for line in (folder / f"{name}.pins").read_text().splitlines()]
    extent = top.bbox()
    for pin, role, layer, *corners in lines:
        assert role in ("signal", "supply", "bulk")
        assert layer in tech.METALS
        box = db.DBox(*map(float, corners)).to_itype(layout.dbu)
        assert extent.contains(box.p1) and extent.contains(box.p2), pin
        metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[layer])))
        assert (db.Region(box) - metal).is_empty(), f"{pin} is not covered by {layer}"
        texts = top.shapes(layout.layer(*tech.LAYERS[layer + ".text"]))
        labels = [shape.text for shape in texts.each() if shape.is_text() and shape.text.string == pin]
        assert len(labels) == 1, f"{pin} has {len(labels)} labels"
        assert box.contains(labels[0].trans.disp.to_p()), f"{pin} label lies off its pin"


@pytest.mark.parametrize("name", EVERY)
def test_everything_is_on_the_grid(written, name):
    folder, _ = written
    layout, top = read_top(folder, name)
    for index in layout.layer_indexes():
        for polygon in db.Region(top.begin_shapes_rec(index)).each():
            for point in polygon.each_point_hull():
                assert point.x % tech.GRID == 0 and point.y % tech.GRID == 0, f"{layout.get_info(index)} at {point}"


@pytest.mark.parametrize("name", RINGED)
def test_guard_ring_is_closed_and_contacted_on_every_side(written, name):
    folder, cells = written
    cell = next(cell for cell in cells if cell.name == name)
    inner, outer = cell.ring["inner"], cell.ring["outer"]
    layout, top = read_top(folder, name)
    ring = db.Region(outer) - db.Region(inner)
    activ = db.Region(top.shapes(layout.layer(*tech.LAYERS["Activ"])))
    assert (ring - activ).is_empty()
    core = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["Activ"]))) - ring
    assert inner.contains(core.bbox().p1) and inner.contains(core.bbox().p2)
    cuts = db.Region(top.shapes(layout.layer(*tech.LAYERS["Cont"]))) & ring
    sides = {
        "bottom": (db.Box(outer.left, outer.bottom, outer.right, inner.bottom), 0),
        "top": (db.Box(outer.left, inner.top, outer.right, outer.top), 0),
        "left": (db.Box(outer.left, outer.bottom, inner.left, outer.top), 1),
        "right": (db.Box(inner.right, outer.bottom, outer.right, outer.top), 1),
    }
    for side, (band, axis) in sides.items():
        centres = sorted((cut.bbox().center().x, cut.bbox().center().y)[axis] for cut in (cuts & db.Region(band)).each())
        ends = (band.left, band.right) if axis == 0 else (band.bottom, band.top)
        gaps = [b - a for a, b in zip([ends[0]] + centres, centres + [ends[1]])]
        assert centres and max(gaps) <= 2000, f"{name} {side}: gaps {gaps}"


@pytest.mark.parametrize("name", EVERY)
def test_metal_needs_no_slits(written, name):
    folder, _ = written
    layout, top = read_top(folder, name)
    for layer in tech.METALS:
        metal = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[layer])))
        assert wider_than_slit_free(metal).is_empty(), layer
