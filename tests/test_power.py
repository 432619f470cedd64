import math
from dataclasses import replace

import pytest

from timpa import tech
from timpa.cell import ParameterError
from timpa.primitives import power_array
from timpa.primitives.power import SLIT_FREE, Wiring, arrangement, strap_for

SMALL = dict(name="probe", device="sg13_hv_nmos", nf=16, w=1.0, l=0.45, current_ma=0.5, ratio=2, wiring_ohm=100)


def fails(parameter, limit_text, **changes):
    with pytest.raises(ParameterError) as raised:
        power_array(**(SMALL | changes))
    assert raised.value.parameter == parameter
    assert limit_text in str(raised.value)


def passes(**changes):
    return power_array(**(SMALL | changes))


def test_main_fingers_pair_up():
    passes(nf=16)
    fails("nf", "odd", nf=17, ratio=1, places=17)
    fails("nf", "minimum of 2", nf=0)


def test_ratio_divides_the_main_fingers():
    passes(nf=16, ratio=2)
    fails("ratio", "does not divide the 16 main fingers", ratio=3)
    fails("ratio", "minimum of 1", ratio=0)
    fails("ratio", "whole number", ratio=2.0)


def test_sense_fingers_fill_their_places():
    passes(nf=32, ratio=4, places=4)
    fails("places", "8 sense fingers do not fill 8 places", nf=32, ratio=4, places=8)
    fails("places", "4 sense fingers do not fill 4 places", nf=16, ratio=4)
    fails("places", "minimum of 4", places=3, nf=12, ratio=2)


def test_an_odd_place_count_needs_even_pairs_either_side():
    passes(nf=20, ratio=2, places=5)
    fails("places", "5 places put one at the centre", nf=30, ratio=3, places=5)


def test_rating_is_a_current():
    passes(current_ma=1e-6)
    for bad in (0, -1, math.inf, math.nan, True, "1"):
        fails("current_ma", "more than 0 mA", current_ma=bad)
    for bad in (0, -0.1, math.inf, True):
        fails("wiring_ohm", "more than 0 ohm", wiring_ohm=bad)


def test_rating_held_by_the_stripes():
    # one via per stripe of 0.3 um, which its Metal1 feeds at 0.21 mA
    most = 0.21 * 16 / 2
    passes(w=0.3, current_ma=most)
    fails("current_ma", "the vias carry", w=0.3, current_ma=most * 1.001)


def test_the_straps_keep_the_wiring_within_its_bound():
    for device, w, l in (("sg13_hv_pmos", 10, 0.5), ("sg13_hv_nmos", 5, 0.6)):
        cell = power_array("probe", device, 800, w, l, current_ma=100)
        assert cell.power["wiring_ohm"] <= 0.25
        assert cell.power["band"] <= SLIT_FREE
    fails("nf", "wider than the 30 um of Slt.c", device="sg13_hv_pmos", nf=800, w=10, l=0.5, current_ma=100,
          ratio=100, wiring_ohm=0.05)


WIRING = Wiring(row=1_424_000, columns=401, contacts=29, vias=24, width=10_000, lead=6_000, lead_width=200)


def test_strap_width_search_stops_at_the_slit_rule():
    widest = replace(WIRING, band=SLIT_FREE).ohm()
    assert strap_for(1640, WIRING, widest).band == SLIT_FREE
    assert strap_for(1640, WIRING, widest * 0.9999) is None
    narrower = replace(WIRING, band=SLIT_FREE - 500).ohm()
    assert narrower > widest
    assert strap_for(SLIT_FREE - 1000, WIRING, narrower).band == SLIT_FREE - 500


def test_strap_resistance_against_a_ladder():
    """The closed form of the strap against a ladder of its pieces, fed at the middle."""
    wiring = replace(WIRING, row=1_000_000, columns=10**12, band=10_000)
    pieces = 2000
    sheet = 1 / sum(1 / tech.SHEET_OHM[layer] for layer in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"))
    piece_ohm = sheet * (wiring.row / pieces) / wiring.band
    # current of the far pieces flows through every piece between them and the middle
    half = pieces // 2
    drop = sum(piece_ohm * (half - index) / pieces for index in range(half))
    assert wiring.ohm() == pytest.approx(drop, rel=2e-3)


@pytest.mark.parametrize("pairs, places, per_place", [(400, 4, 1), (4, 4, 1), (5, 4, 1), (7, 6, 2), (10, 5, 1), (33, 4, 3)])
def test_sense_places_are_symmetric_and_equal(pairs, places, per_place):
    order = arrangement(pairs, places, per_place)
    assert order == order[::-1]
    assert order.count("main") == pairs
    assert order.count("sense") == places * per_place
    # places with no main pair between them run together
    runs = "".join("s" if kind == "sense" else "m" for kind in order).replace("m", " ").split()
    assert all(len(run) % per_place == 0 for run in runs)


def test_linamp_array_places():
    order = arrangement(400, 4, 1)
    sense = [index for index, kind in enumerate(order) if kind == "sense"]
    assert sense == [50, 151, 252, 353]


@pytest.mark.parametrize("device, nf, w, l", [("sg13_hv_pmos", 800, 10, 0.5), ("sg13_hv_nmos", 16, 1.0, 0.45)])
def test_every_finger_has_the_same_neighbours(device, nf, w, l):
    cell = power_array("probe", device, nf, w, l, current_ma=1, ratio=nf // 8, wiring_ohm=100)
    roles, kinds = cell.power["roles"], cell.power["kinds"]
    assert len(roles) == len(kinds) + 1
    neighbours = {}
    for index, kind in enumerate(kinds):
        if kind == "dummy":
            assert roles[index] == roles[index + 1] == "S"
            continue
        sides = tuple(sorted((roles[index], roles[index + 1])))
        neighbours.setdefault(kind, set()).add(sides)
    assert neighbours["G"] == {("S", "X"), ("S", "SX")}
    assert neighbours["GC"] == {("D", "X"), ("SD", "SX")}
    # a gate beside every finger, the dummies at the ends
    assert kinds[0] == kinds[-1] == "dummy"

    # drawn finger counts give the design ratio
    main = sum(1 for index, kind in enumerate(kinds) if kind == "G" and "X" in roles[index:index + 2])
    sense = sum(1 for index, kind in enumerate(kinds) if kind == "G" and "SX" in roles[index:index + 2])
    assert (main, sense) == (nf, 8)
    assert roles.count("SD") * 2 == sense
