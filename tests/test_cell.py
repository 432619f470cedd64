import pytest

from timpa.cell import Cell, ParameterError
from timpa.primitives import guard_ring


def wire(ports=("A",)):
    cell = Cell("wire", ports)
    cell.box("Metal1", 0, 0, 1000, 200)
    return cell


def test_clean_cell_writes_three_files(tmp_path):
    cell = wire()
    cell.add_pin("A", "signal", "Metal1", (0, 0, 1000, 200))
    written = cell.write(tmp_path)
    assert sorted(path.name for path in written) == ["wire.gds", "wire.pins", "wire.spice"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["wire.gds", "wire.pins", "wire.spice"]


@pytest.mark.parametrize("pins, problem", [
    ([], "port A has no pin"),
    ([("A", "Metal2", (0, 0, 1000, 200))], "not covered by Metal2"),
    ([("A", "Metal1", (0, 0, 1005, 200))], "outside the cell"),
    ([("A", "Metal1", (0, 0, 500, 200)), ("A", "Metal1", (500, 0, 1000, 200))], "two pins"),
])
def test_bad_pins_write_nothing(tmp_path, pins, problem):
    cell = wire()
    for name, layer, box in pins:
        cell.add_pin(name, "signal", layer, box)
    with pytest.raises(ValueError, match=problem):
        cell.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_pin_must_be_a_port_with_a_known_role():
    cell = wire()
    with pytest.raises(ValueError, match="not a port"):
        cell.add_pin("Z", "signal", "Metal1", (0, 0, 10, 10))
    with pytest.raises(ValueError, match="role"):
        cell.add_pin("A", "clock", "Metal1", (0, 0, 10, 10))


def test_off_grid_and_empty_boxes_are_refused():
    cell = wire()
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        cell.box("Metal1", 0, 0, 1002, 200)
    with pytest.raises(ValueError, match="empty"):
        cell.box("Metal1", 0, 0, 0, 200)


def test_cell_name_must_be_an_identifier():
    with pytest.raises(ParameterError) as raised:
        Cell("bad name", ["A"])
    assert raised.value.parameter == "name"


def test_instance_needs_one_net_per_port():
    parent = Cell("parent", ["X", "Y"])
    with pytest.raises(ValueError, match="takes 1 nets, got 2"):
        parent.place(wire(), 0, 0, ["X", "Y"])


def test_ring_around_nothing_is_refused():
    with pytest.raises(ParameterError) as raised:
        guard_ring(Cell("empty", ["B"]), "p")
    assert raised.value.parameter == "child"


def test_netlist_is_hierarchical_with_each_subcircuit_once():
    parent = Cell("parent", ["X", "Y"])
    child = wire()
    parent.place(child, 0, 0, ["X"], name="left")
    parent.place(child, 2000, 0, ["Y"], name="right")
    text = parent.subckt.text()
    assert text.count(".subckt wire A") == 1
    assert "Xleft X wire" in text and "Xright Y wire" in text
    assert text.index(".subckt wire") < text.index(".subckt parent")


def test_placed_child_is_turned_and_its_pins_follow():
    child = wire()
    child.add_pin("A", "signal", "Metal1", (0, 0, 1000, 200))
    parent = Cell("parent", ["X"])
    trans = parent.place(child, 5000, 0, ["X"], rotation=90, mirror=True)
    box = trans * child.pin("A").box
    assert (box.left, box.bottom, box.right, box.top) == (5000, 0, 5200, 1000)
    metal = parent.region("Metal1")
    assert metal.bbox() == box
    with pytest.raises(ParameterError):
        parent.place(child, 0, 0, ["X"], rotation=45)
