import pytest

from conftest import wider_than_slit_free
from timpa import tech
from timpa.cell import ParameterError
from timpa.primitives import finger_array, rating_ma

LEAST = {"sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4, "sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13}


def fails(parameter, limit_text, **sizes):
    arguments = dict(name="probe", device="sg13_hv_nmos", nf=1, w=1.0, l=0.45) | sizes
    with pytest.raises(ParameterError) as raised:
        finger_array(**arguments)
    assert raised.value.parameter == parameter
    assert limit_text in str(raised.value)


def passes(**sizes):
    arguments = dict(name="probe", device="sg13_hv_nmos", nf=1, w=1.0, l=0.45) | sizes
    return finger_array(**arguments)


@pytest.mark.parametrize("device", sorted(LEAST))
def test_length_minimum(device):
    least = LEAST[device]
    passes(device=device, l=least)
    fails("l", f"{least:g} um", device=device, l=round(least - 0.005, 3))


@pytest.mark.parametrize("device", sorted(LEAST))
def test_width_minimum(device):
    passes(device=device, w=0.3, l=LEAST[device])
    fails("w", "0.3 um", device=device, w=0.295, l=LEAST[device])


def test_width_under_model_minimum_names_the_model():
    fails("w", "sg13_lv_nmos minimum of 0.15 um", device="sg13_lv_nmos", w=0.145, l=0.13)


def test_width_maximum():
    passes(w=10)
    fails("w", "10 um", w=10.005)


def test_finger_count():
    passes(nf=1)
    fails("nf", "minimum of 1", nf=0)
    fails("nf", "whole number", nf=2.0)


def test_dummies():
    passes(dummies=0)
    fails("dummies", "minimum of 0", dummies=-1)


def test_gate_ends():
    passes(gate_ends=1)
    passes(gate_ends=2)
    fails("gate_ends", "1 or 2", gate_ends=0)
    fails("gate_ends", "1 or 2", gate_ends=3)


def test_off_grid():
    fails("w", "grid", w=0.302)
    fails("l", "grid", l=0.452)


def test_unknown_device():
    fails("device", "nokit", device="nokit")


def test_negative_or_garbled_current():
    passes(current_ma=0)
    fails("current_ma", "0 mA or more", current_ma=-0.001)
    fails("current_ma", "0 mA or more", current_ma="1")
    fails("current_ma", "0 mA or more", current_ma=float("nan"))


@pytest.mark.parametrize("nf, w, l, limit", [(1, 0.3, 0.45, "vias"), (10, 10, 0.45, "Metal2 stripes")])
def test_rating_limit(nf, w, l, limit):
    most = rating_ma("sg13_hv_nmos", nf, w, l)
    passes(nf=nf, w=w, l=l, current_ma=most)
    fails("current_ma", limit, nf=nf, w=w, l=l, current_ma=most * 1.001)


def test_rating_by_hand():
    # one contact (0.3 mA) and one via whose 0.21 um of Metal1 carries 0.21 mA
    assert rating_ma("sg13_hv_nmos", 1, 0.3, 0.45) == pytest.approx(0.21)
    # 0.83 um pitch leaves a 0.59 um Metal2 stripe at 2 mA/um; five drain stripes share 10 fingers
    assert rating_ma("sg13_hv_nmos", 10, 10, 0.45) == pytest.approx(1.18 * 5)
    # 0.51 um pitch leaves a 0.3 um Metal2 stripe (0.6 mA), and one drain stripe serves both fingers
    assert rating_ma("sg13_lv_nmos", 2, 10, 0.13) == pytest.approx(0.6)


def test_failed_generator_writes_nothing(tmp_path):
    with pytest.raises(ParameterError):
        finger_array("probe", "nokit", 1, 1.0, 0.45).write(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("parameter", ["w", "l"])
@pytest.mark.parametrize("value", [float("inf"), float("-inf"), float("nan"), True])
def test_length_that_is_no_length(parameter, value):
    fails(parameter, "not a length", **{parameter: value})


def test_length_past_the_layout_coordinates():
    fails("l", "coordinates", l=2147483.65)
    fails("l", "coordinates", l=1e300)


@pytest.mark.parametrize("value", ["no", 1, None])
def test_bulk_is_a_boolean(value):
    passes(bulk=False)
    fails("bulk", "True or False", bulk=value)


def test_gate_ends_refuses_a_boolean():
    fails("gate_ends", "1 or 2", gate_ends=True)
    fails("gate_ends", "1 or 2", gate_ends=2.0)


# the bars carry the current of the strips on one side of the pin strip, at 2 mA/um
@pytest.mark.parametrize("device, nf, w, l, current_ma, strips, bar_um", [
    ("sg13_hv_pmos", 94, 10, 0.5, 60, 1, 0),
    ("sg13_hv_pmos", 120, 10, 0.5, 70, 2, 17.5),
    ("sg13_hv_pmos", 800, 10, 0.5, 100, 2, 25),
    ("sg13_hv_nmos", 220, 5, 0.6, 150, 3, 25),
])
def test_buses_keep_within_the_slit_rule(device, nf, w, l, current_ma, strips, bar_um):
    cell = finger_array("probe", device, nf=nf, w=w, l=l, dummies=1, gate_ends=2, current_ma=current_ma)
    for layer in tech.METALS:
        assert wider_than_slit_free(cell.region(layer)).is_empty(), layer
    length = cell.pin("D").box.width()
    shapes = [shape.bbox() for shape in cell.cell.shapes(cell.layer("Metal2")).each()]
    bars = []
    for above in (False, True):
        bus = [box for box in shapes if box.width() == length and (box.bottom > 0) == above]
        assert len(bus) == strips
        low, high = min(box.bottom for box in bus), max(box.top for box in bus)
        bars += [box.width() for box in shapes if (box.bottom, box.top) == (low, high) and box.width() < length]
    assert len(bars) == (4 if strips > 1 else 0)
    assert all(bar_um * 1000 <= width <= 30_000 for width in bars), bars


def test_rating_held_by_the_bus():
    most = rating_ma("sg13_hv_pmos", 800, 10, 0.5)
    assert most == pytest.approx(169.44)
    fails("current_ma", "Slt.c", device="sg13_hv_pmos", nf=800, w=10, l=0.5, current_ma=most * 1.001)
