import klayout.db as db
import pytest

from conftest import ROOT
from test_instances import parse
from timpa import tech
from timpa.cell import ParameterError
from timpa.primitives import cmim_array, rppd_array
from timpa.primitives.cmim import least_side


def refused(parameter, generator, *arguments, **keywords):
    with pytest.raises(ParameterError) as caught:
        generator(*arguments, **keywords)
    assert caught.value.parameter == parameter
    return str(caught.value)


# rppd: each limit, just past it and at it
@pytest.mark.parametrize("keywords, parameter, words", [
    (dict(w=0.495), "w", "Rppd.a"),
    (dict(l=0.495), "l", "Rppd.e"),
    (dict(space=0.235), "space", "M3.e"),
    (dict(dummies=0), "dummies", "minimum"),
    (dict(w=True), "w", "not a length"),
    (dict(l=float("nan")), "l", "not a length"),
])
def test_rppd_refuses_sizes_past_their_limits(keywords, parameter, words):
    arguments = dict(w=0.5, l=0.5, pattern="ABA") | keywords
    assert words in refused(parameter, rppd_array, "probe", **arguments)


def test_rppd_takes_its_smallest_sizes():
    cell = rppd_array("probe", w=0.5, l=0.5, pattern="ABA", space=0.24, dummies=1)
    assert cell.rppd["units"] == {"A": 2, "B": 1}


@pytest.mark.parametrize("pattern, words", [
    ("", "names no section"),
    ("aba", "names no section"),
    ("A-A", "names no section"),
    (7, "names no section"),
    ("AB", "section A of 'AB' is not centred"),
    ("AAB", "not centred"),
])
def test_patterns_that_cannot_be_centred_are_refused(pattern, words):
    assert words in refused("pattern", rppd_array, "probe", 1, 1, pattern)
    assert words in refused("pattern", cmim_array, "probe", 2, pattern)


def test_rppd_refuses_joins_that_would_cross():
    assert "joins sections B and A across each other at the top" in refused("pattern", rppd_array, "probe", 1, 1, "ABABA")


def test_cmim_takes_interleaved_columns_that_rppd_cannot_join():
    cell = cmim_array("probe", 2, "ABABA")
    assert cell.cmim["units"] == {"A": 3, "B": 2}


@pytest.mark.parametrize("keywords, parameter, words", [
    (dict(side=1.14), "side", "MIM.a, MIM.f"),
    (dict(side=28.805), "side", "Slt.c"),
    (dict(rows=0), "rows", "minimum"),
    (dict(side="2"), "side", "not a length"),
])
def test_cmim_refuses_sizes_past_their_limits(keywords, parameter, words):
    arguments = dict(side=2, pattern="A") | keywords
    assert words in refused(parameter, cmim_array, "probe", **arguments)


def test_cmim_takes_its_extreme_sides():
    assert least_side() == 1_145
    for side in (1.145, 28.8):
        assert cmim_array("probe", side, "A").cmim["side"] == tech.nm(side)


@pytest.mark.parametrize("pattern, ends", [
    ("A", ["MA", "MA"]),
    ("BAB", ["MA", "MA"]),
    ("ABBA", ["MB", "MB"]),
    ("ABBABAAB", ["MB", "MA"]),
])
def test_cmim_dummy_columns_are_tied_away_from_their_neighbours(pattern, ends):
    assert cmim_array("probe", 2, pattern).cmim["ends"] == ends


def devices(folder, name):
    """Device lines of an array, flattened one level: (model, nets, sizes)."""
    subckts = parse(folder / f"{name}.spice")
    ports, lines = subckts[name]
    found = []
    for words in lines:
        plain = [word for word in words if "=" not in word]
        sizes = dict(word.split("=") for word in words if "=" in word)
        if plain[-1] in subckts:
            inner_ports, inner = subckts[plain[-1]]
            mapping = dict(zip(inner_ports, plain[1:-1]))
            for inner_words in inner:
                inner_plain = [word for word in inner_words if "=" not in word]
                inner_sizes = dict(word.split("=") for word in inner_words if "=" in word)
                found.append((inner_plain[-1], [mapping.get(net, net) for net in inner_plain[1:-1]], inner_sizes))
        else:
            found.append((plain[-1], plain[1:-1], sizes))
    return ports, found


RPPD = {"rppd_min": ("ABA", "0.5u", "0.5u", 2), "rppd_1to4": ("BBABB", "2u", "10u", 2)}


@pytest.mark.parametrize("name", sorted(RPPD))
def test_rppd_sections_are_series_strings_from_p_to_m(written, name):
    folder, _ = written
    pattern, width, length, dummies = RPPD[name]
    ports, found = devices(folder, name)
    sections = list(dict.fromkeys(pattern))
    assert ports == [port for section in sections for port in (f"P{section}", f"M{section}")] + ["B"]
    assert all(model == "rppd" and sizes == {"w": width, "l": length} for model, _, sizes in found)
    assert [nets for _, nets, _ in found].count(["B", "B", "B"]) == dummies
    for section in sections:
        chain = [nets for _, nets, _ in found if nets[0] == f"P{section}" or nets[0].startswith(f"{section}_")]
        assert len(chain) == pattern.count(section)
        assert chain[0][0] == f"P{section}" and chain[-1][1] == f"M{section}"
        assert all(first[1] == second[0] for first, second in zip(chain, chain[1:]))
        assert all(nets[2] == "B" for nets in chain)


CMIM = {"cmim_min": ("A", 1, "1.145u"), "cmim_2p": ("AA", 2, "18.2u"), "cmim_2x4p": ("ABBA", 2, "25.8u"),
        "cmim_1to2": ("BAB", 2, "10u")}


@pytest.mark.parametrize("name", sorted(CMIM))
def test_cmim_sections_and_dummies(written, name):
    folder, cells = written
    pattern, rows, side = CMIM[name]
    ports, found = devices(folder, name)
    sections = list(dict.fromkeys(pattern))
    assert ports == [port for section in sections for port in (f"P{section}", f"M{section}")]
    assert all(model == "cap_cmim" and sizes == {"w": side, "l": side} for model, _, sizes in found)
    for section in sections:
        assert [nets for _, nets, _ in found].count([f"P{section}", f"M{section}"]) == rows * pattern.count(section)
    shorted = [nets for _, nets, _ in found if nets[0] == nets[1]]
    assert len(shorted) == 2 * len(pattern) + 2 * (rows + 2)
    assert len(found) == (len(pattern) + 2) * (rows + 2)

    # one MIM and one device for every unit and dummy, each a square of the side
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    mims = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.LAYERS["MIM"])))
    assert mims.count() == len(found)
    assert {(box.bbox().width(), box.bbox().height()) for box in mims.each()} == {(tech.nm(float(side[:-1])),) * 2}


def test_cmim_columns_are_drawn_alike(written):
    """Every active column of an array, moved onto the first, has the same shapes but for its vias to the bars."""
    folder, cells = written
    cell = next(cell for cell in cells if cell.name == "cmim_2x4p")
    layout = db.Layout()
    layout.read(str(folder / "cmim_2x4p.gds"))
    top = layout.top_cell()
    pitch = cell.cmim["pitch"]
    columns = []
    for column in range(1, len(cell.cmim["pattern"]) + 1):
        window = db.Box(column * pitch, -10**9, (column + 1) * pitch, 10**9)
        shapes = {}
        for layer in ("Metal4", "Metal5", "MIM", "Vmim", "TopMetal1"):
            region = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[layer]))) & db.Region(window)
            shapes[layer] = region.moved(-column * pitch, 0)
        columns.append(shapes)
    for shapes in columns[1:]:
        for layer, region in shapes.items():
            assert (region ^ columns[0][layer]).is_empty(), layer


def test_configuration_lists_the_passive_benches():
    text = (ROOT / "signoff/primitives.toml").read_text()
    for bench in ("rppd", "cmim"):
        assert f'deck = "benches/primitives/{bench}.sp"' in text
