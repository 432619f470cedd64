import klayout.db as db
import pytest

from timpa import tech
from timpa.cell import ParameterError
from timpa.primitives import cc_pair
from timpa.primitives.pair import pair_order

SMALL = dict(name="probe", device="sg13_hv_nmos", n=2, w=1.0, l=0.45)
CONDUCTORS = ("GatPoly", "Metal1", "Metal2", "Metal3", "Metal4")
CUTS = (("Cont", "Metal1"), ("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3"), ("Via3", "Metal3", "Metal4"))
PAIRS = ("nhv_pair_min", "phv_pair_min", "nhv_pair_linamp", "phv_pair_linamp")


def fails(parameter, limit_text, **changes):
    with pytest.raises(ParameterError) as raised:
        cc_pair(**(SMALL | changes))
    assert raised.value.parameter == parameter
    assert limit_text in str(raised.value)


def test_units_fill_their_rows():
    cc_pair(**SMALL)
    cc_pair(**(SMALL | dict(n=4, rows=2)))
    fails("n", "n must be a multiple of 2", n=3)
    fails("n", "n must be a multiple of 4", n=6, rows=2)
    fails("n", "n must be a multiple of 4", n=2, rows=2)
    fails("n", "minimum of 2", n=0)
    fails("n", "whole number", n=2.0)


def test_one_or_two_rows():
    for bad in (0, 3, True, "2"):
        fails("rows", "is not 1 or 2", rows=bad)


def test_bad_device_and_sizes():
    fails("device", "not a device of ihp-sg13g2", device="nokit")
    fails("w", "under the sg13_hv_nmos minimum", w=0.2)
    fails("l", "under the sg13_hv_nmos minimum", l=0.4)
    fails("current_ma", "0 mA or more", current_ma=-1)
    # each of the four units carries a quarter of the tail on a 1 um stripe, whose two vias take 0.42 mA
    cc_pair(**(SMALL | dict(current_ma=1.68)))
    fails("current_ma", "over the 1.68 mA that the vias carry", current_ma=1.69)
    fails("dummies", "minimum of 1", dummies=0)


@pytest.mark.parametrize("n, rows", [(2, 1), (6, 1), (4, 2), (12, 2)])
def test_every_row_has_its_centroid_in_the_middle(n, rows):
    orders = pair_order(n, rows)
    assert len(orders) == rows
    assert sum(order.count("A") for order in orders) == n
    assert sum(order.count("B") for order in orders) == n
    for order in orders:
        middle = (len(order) - 1) / 2
        for device in "AB":
            places = [index for index, name in enumerate(order) if name == device]
            assert sum(places) / len(places) == middle
    if rows == 2:
        assert orders[1] == orders[0].translate(str.maketrans("AB", "BA"))


def net_shapes(folder, name):
    """Each pin's net, traced through the drawn layers: per layer, its merged area and shape count."""
    layout = db.Layout()
    layout.read(str(folder / f"{name}.gds"))
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {layer: l2n.make_layer(layout.layer(*tech.LAYERS[layer]), layer)
              for layer in ("Activ", "Cont", "Via1", "Via2", "Via3") + CONDUCTORS}
    diffusion = layers["Activ"] - layers["GatPoly"]
    l2n.register(diffusion, "diffusion")
    for layer in (diffusion,) + tuple(layers[name] for name in CONDUCTORS):
        l2n.connect(layer)
    l2n.connect(diffusion, layers["Cont"])
    l2n.connect(layers["GatPoly"], layers["Cont"])
    for cut, *metals in CUTS:
        for metal in metals:
            l2n.connect(layers[cut], layers[metal])
    l2n.extract_netlist()

    found = {}
    for line in (folder / f"{name}.pins").read_text().splitlines():
        pin, _, layer, *corners = line.split()
        if layer not in layers:
            continue
        centre = db.DBox(*map(float, corners)).center()
        net = l2n.probe_net(layers[layer], centre)
        assert net is not None, f"{name}: nothing under pin {pin}"
        found[pin] = {}
        for layer_name, region in list(layers.items()) + [("diffusion", diffusion)]:
            shapes = l2n.shapes_of_net(net, region, True).merged()
            found[pin][layer_name] = (shapes.area(), shapes.count())
    return found


@pytest.mark.parametrize("name", PAIRS)
def test_a_and_b_are_routed_alike(written, name):
    """Every layer of DA matches DB, and of GA matches GB, in area and in shape count, so in length and via count."""
    folder, _ = written
    nets = net_shapes(folder, name)
    for a, b in (("DA", "DB"), ("GA", "GB")):
        assert nets[a] == nets[b], (a, b)
        assert nets[a]["Metal1"][0] > 0
    # one drain island for each unit
    assert nets["DA"]["diffusion"][1] == (2 if name.endswith("_min") else 4)


def test_instances_record_their_rows(written):
    _, cells = written
    orders = {cell.name: cell.child.pair["orders"] for cell in cells if cell.name in PAIRS}
    assert orders == {"nhv_pair_min": ["ABBA"], "phv_pair_min": ["ABBA"],
                      "nhv_pair_linamp": ["ABBA", "BAAB"], "phv_pair_linamp": ["ABBA", "BAAB"]}
