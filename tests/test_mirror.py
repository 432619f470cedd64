import pytest

from timpa.cell import ParameterError
from timpa.primitives import cascode_mirror
from timpa.primitives.mirror import mirror_order

SMALL = dict(name="probe", device="sg13_hv_pmos", w=1.0, l=1.0, ratio=2)


def fails(parameter, limit_text, **changes):
    with pytest.raises(ParameterError) as raised:
        cascode_mirror(**(SMALL | changes))
    assert raised.value.parameter == parameter
    assert limit_text in str(raised.value)


def test_ratio_is_a_whole_number():
    cascode_mirror(**SMALL)
    fails("ratio", "whole number", ratio=2.5)
    fails("ratio", "whole number", ratio=True)
    fails("ratio", "minimum of 1", ratio=0)
    fails("units", "minimum of 1", units=0)
    fails("dummies", "minimum of 1", dummies=0)


def test_odd_counts_on_both_sides_cannot_be_symmetric():
    cascode_mirror(**(SMALL | dict(ratio=1, units=2)))
    cascode_mirror(**(SMALL | dict(ratio=3, units=2)))
    fails("ratio", "cannot lie symmetric", ratio=1, units=1)
    fails("ratio", "cannot lie symmetric", ratio=3, units=3)


def test_bad_device_sizes_and_current():
    fails("device", "not a device of ihp-sg13g2", device="nokit")
    fails("l", "under the sg13_hv_pmos minimum", l=0.35)
    fails("current_ma", "0 mA or more", current_ma=-0.1)
    # a 1 um stripe has two vias, each fed 0.21 mA by its Metal1, and each output unit has a drain stripe of its own
    cascode_mirror(**(SMALL | dict(current_ma=0.84)))
    fails("current_ma", "over the 0.84 mA that the vias carry", current_ma=0.85)


@pytest.mark.parametrize("units, ratio", [(1, 2), (1, 4), (2, 1), (2, 3), (3, 2), (4, 1), (2, 5)])
def test_reference_sits_symmetric_about_the_centre(units, ratio):
    order = mirror_order(units, ratio)
    assert order == order[::-1]
    assert order.count("ref") == units
    assert order.count("out") == units * ratio
    middle = (len(order) - 1) / 2
    places = [index for index, name in enumerate(order) if name == "ref"]
    assert sum(places) / units == middle


def test_netlist_of_a_1_to_4_mirror():
    cell = cascode_mirror("nm", "sg13_hv_nmos", w=2, l=2, ratio=4)
    lines = cell.child.subckt.lines
    assert lines == [
        "XM1 XR IN S B sg13_hv_nmos w=4u ng=2 l=2u m=1",
        "XM2 IN CASB XR B sg13_hv_nmos w=4u ng=2 l=2u m=1",
        "XM3 XO IN S B sg13_hv_nmos w=16u ng=8 l=2u m=1",
        "XM4 OUT CASB XO B sg13_hv_nmos w=16u ng=8 l=2u m=1",
    ]
    assert cell.subckt.ports == ["IN", "OUT", "CASB", "S", "B"]
    assert cell.ring["tap"] == "p"
