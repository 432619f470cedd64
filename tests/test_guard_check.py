import random
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from timpa import tech
from timpa.checks.guard import load, main
from timpa.primitives import finger_array, guard_ring, rppd_array

LIST = ROOT / "designs/guarded.toml"
FAILED_LIST = "GUARD FAIL: the cell list cannot be used"


def nmos_ringed(width=0.3):
    core = finger_array("nmos_core", "sg13_hv_nmos", nf=4, w=1.0, l=0.45, bulk=False)
    return guard_ring(core, "p", name="nmos_ringed", width=width)


@pytest.fixture
def folder(tmp_path):
    pmos = finger_array("pmos_core", "sg13_hv_pmos", nf=4, w=1.0, l=0.4, bulk=False)
    nmos_ringed().write(tmp_path)
    guard_ring(pmos, "n", name="pmos_ringed").write(tmp_path)
    return tmp_path


def listing(folder, *cells):
    lines = [f'layout = "{folder}/{{cell}}.gds"']
    for name, tap in cells:
        lines += ["", "[[cell]]", f'name = "{name}"', f'tap = "{tap}"']
    path = folder / "guarded.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(capsys, path, *options):
    code = main([str(path), *options])
    return code, capsys.readouterr().out.splitlines()


def edit(folder, name, layer, change):
    """Flatten a written cell and replace one of its layers by change(region)."""
    path = folder / f"{name}.gds"
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(name)
    top.flatten(True)
    shapes = top.shapes(layout.layer(*tech.LAYERS[layer]))
    region = change(db.Region(shapes))
    shapes.clear()
    shapes.insert(region)
    layout.write(str(path))


def bottom_side(ring):
    inner, outer = ring["inner"], ring["outer"]
    return db.Box(outer.left, outer.bottom, outer.right, inner.bottom)


def fails_with(capsys, folder, cells, text):
    code, lines = run(capsys, listing(folder, *cells))
    assert code == 1
    assert any(text in line for line in lines[:-1]), lines
    assert lines[-1].startswith("GUARD FAIL")


@pytest.mark.parametrize("name, tap", [("nmos_ringed", "p"), ("pmos_ringed", "n")])
def test_closed_contacted_ring_passes(capsys, folder, name, tap):
    assert run(capsys, listing(folder, (name, tap))) == (0, ["GUARD PASS: 1 cell checked"])


def test_ringed_resistors_pass(capsys, tmp_path):
    rppd_array("resistors", 1, 2, "ABA").write(tmp_path)
    assert run(capsys, listing(tmp_path, ("resistors", "p"))) == (0, ["GUARD PASS: 1 cell checked"])
    fails_with(capsys, tmp_path, [("resistors", "n")], "devices are not PMOS or resistors in NWell")


def test_resistors_without_ring_or_in_a_well(capsys, tmp_path):
    cell = rppd_array("resistors", 1, 2, "ABA")
    cell.write(tmp_path)
    edit(tmp_path, "resistors", "NWell", lambda region: region + db.Region(cell.ring["inner"]))
    fails_with(capsys, tmp_path, [("resistors", "p")], "5 of 5 devices are not NMOS or resistors in substrate")
    cell.write(tmp_path)
    edit(tmp_path, "resistors", "Activ", lambda region: region - db.Region(cell.ring["outer"]))
    fails_with(capsys, tmp_path, [("resistors", "p")], "resistors: no p ring around its devices")


def test_cell_without_ring(capsys, tmp_path):
    finger_array("tapped", "sg13_hv_nmos", nf=2, w=1.0, l=0.45).write(tmp_path)
    fails_with(capsys, tmp_path, [("tapped", "p")], "tapped: no p ring around its devices")


@pytest.mark.parametrize("layer", ["Activ", "pSD"])
def test_cut_ring_is_open(capsys, folder, layer):
    ring = nmos_ringed().ring
    inner, outer = ring["inner"], ring["outer"]
    middle = inner.center().y
    cut = db.Box(inner.right, middle, outer.right + 100, middle + 500)
    edit(folder, "nmos_ringed", layer, lambda region: region - db.Region(cut))
    fails_with(capsys, folder, [("nmos_ringed", "p")], "nmos_ringed: p ring is open")


@pytest.mark.parametrize("width", [0.3, 3.0])
@pytest.mark.parametrize("gap, passes", [(1995, True), (2000, True), (2005, False)])
def test_contact_gap(capsys, tmp_path, width, gap, passes):
    # open the gap near the middle of the bottom side, because on a wide ring the corner column bridges a gap at its end
    cell = nmos_ringed(width)
    cell.write(tmp_path)
    side = bottom_side(cell.ring)

    def widen(contacts):
        row = [polygon.bbox() for polygon in contacts.inside(db.Region(side)).each()]
        kept = max((box for box in row if box.right <= side.center().x - 1000), key=lambda box: box.right)
        emptied = db.Box(kept.right, side.bottom, kept.right + gap, side.top)
        return contacts - contacts.overlapping(db.Region(emptied)) + db.Region(kept.moved(kept.width() + gap, 0))

    edit(tmp_path, "nmos_ringed", "Cont", widen)
    if passes:
        assert run(capsys, listing(tmp_path, ("nmos_ringed", "p")))[0] == 0
    else:
        fails_with(capsys, tmp_path, [("nmos_ringed", "p")], "nmos_ringed: p ring is uncontacted")


def test_contacts_off_metal1_do_not_count(capsys, folder):
    side = bottom_side(nmos_ringed().ring)
    middle = side.center().x
    bare = db.Box(middle - 1250, side.bottom, middle + 1250, side.top)
    edit(folder, "nmos_ringed", "Metal1", lambda region: region - db.Region(bare))
    fails_with(capsys, folder, [("nmos_ringed", "p")], "nmos_ringed: p ring is uncontacted")


@pytest.mark.parametrize("name, tap, devices", [("nmos_ringed", "n", "PMOS or resistors in NWell"), ("pmos_ringed", "p", "NMOS or resistors in substrate")])
def test_wrong_tap(capsys, folder, name, tap, devices):
    fails_with(capsys, folder, [(name, tap)], f"devices are not {devices}")
    fails_with(capsys, folder, [(name, tap)], f"{name}: no {tap} ring around its devices")


def test_missing_gds(capsys, folder):
    fails_with(capsys, folder, [("nmos_ringed", "p"), ("absent", "p")], "absent: no GDS file")


@pytest.mark.parametrize("damage", ["random", "truncated"])
def test_garbled_gds(capsys, folder, damage):
    path = folder / "nmos_ringed.gds"
    path.write_bytes(random.Random(1).randbytes(4096) if damage == "random" else path.read_bytes()[:600])
    fails_with(capsys, folder, [("nmos_ringed", "p")], f"nmos_ringed: {path} cannot be read")


def test_cell_absent_from_its_gds(capsys, folder):
    (folder / "other.gds").write_bytes((folder / "nmos_ringed.gds").read_bytes())
    fails_with(capsys, folder, [("other", "p")], "other.gds has no top cell other")


LISTS = {
    "random bytes": random.Random(2).randbytes(512),
    "unparsed line": b'layout = "{cell}.gds"\nnonsense\n',
    "unknown key": b'layout = "{cell}.gds"\n[[cell]]\nname = "a"\ntap = "p"\nwidth = 1\n',
    "unknown top key": b'layout = "{cell}.gds"\nrings = 1\n[[cell]]\nname = "a"\ntap = "p"\n',
    "wrong tap": b'layout = "{cell}.gds"\n[[cell]]\nname = "a"\ntap = "pn"\n',
    "no name": b'layout = "{cell}.gds"\n[[cell]]\ntap = "p"\n',
    "listed twice": b'layout = "{cell}.gds"\n[[cell]]\nname = "a"\ntap = "p"\n[[cell]]\nname = "a"\ntap = "n"\n',
    "no cells": b'layout = "{cell}.gds"\n',
    "cell not a table": b'layout = "{cell}.gds"\ncell = ["a"]\n',
    "no layout": b'[[cell]]\nname = "a"\ntap = "p"\n',
    "layout without cell": b'layout = "a.gds"\n[[cell]]\nname = "a"\ntap = "p"\n',
}


@pytest.mark.parametrize("text", [None, *LISTS.values()], ids=["missing", *LISTS])
def test_unusable_list(capsys, tmp_path, text):
    path = tmp_path / "guarded.toml"
    if text is not None:
        path.write_bytes(text)
    code, lines = run(capsys, path)
    assert code == 1
    assert lines[-1] == FAILED_LIST
    assert len(lines) == 2


def test_layout_option_needs_cell(capsys, folder):
    code, lines = run(capsys, listing(folder, ("nmos_ringed", "p")), "--layout", str(folder / "nmos_ringed.gds"))
    assert code == 1
    assert lines[-1] == FAILED_LIST


def test_every_listed_instance_passes(written):
    folder, _ = written
    _, listed = load(LIST)
    command = [sys.executable, "-m", "timpa.checks.guard", str(LIST), "--layout", f"{folder}/{{cell}}.gds"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"GUARD PASS: {len(listed)} cells checked"]


def test_every_ringed_instance_is_listed(written):
    _, cells = written
    _, listed = load(LIST)
    ringed = {cell.name: cell.ring["tap"] for cell in cells if hasattr(cell, "ring")}
    assert ringed.items() <= dict(listed).items()
