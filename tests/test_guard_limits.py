import klayout.db as db
import pytest

from timpa.cell import ParameterError
from timpa.primitives import finger_array, guard_ring, power_array
from timpa.primitives.guard import clearances, widest


@pytest.fixture
def core():
    return finger_array("core", "sg13_hv_nmos", 2, 1.0, 0.45, bulk=False)


def fails(core, parameter, limit_text, **options):
    with pytest.raises(ParameterError) as raised:
        guard_ring(core, **({"tap": "p"} | options))
    assert raised.value.parameter == parameter
    assert limit_text in str(raised.value)


def test_ring_width(core):
    guard_ring(core, "p", width=0.3)
    fails(core, "width", "0.3 um", width=0.295)
    guard_ring(core, "p", width=12.16)
    fails(core, "width", "12.16 um", width=12.165)


def test_space(core):
    guard_ring(core, "p", space=0)
    fails(core, "space", "negative", space=-0.005)


def test_tap_kind(core):
    fails(core, "tap", "'p' (substrate) or 'n' (NWell)", tap="nokit")


def test_ring_takes_the_bulk_port(core):
    ring = guard_ring(core, "p")
    assert ring.subckt.ports == ["D", "G", "S", "B"]
    assert ring.pin("B").layer == "Metal1"


def test_ring_adds_a_port_of_its_own():
    pmos = finger_array("pcore", "sg13_hv_pmos", 2, 1.0, 0.4, bulk=False)
    ring = guard_ring(pmos, "p", net="GR")
    assert ring.subckt.ports == ["D", "G", "S", "B", "GR"]


def test_core_without_bulk_row_cannot_be_a_top_cell(core, tmp_path):
    with pytest.raises(ValueError, match="pin B is on substrate, not on metal"):
        core.write(tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("width, space", [(0.3, 180), (0.305, 220), (1.25, 220)])
def test_ring_metal_keeps_its_wide_line_space(core, width, space):
    # a ring wider than 0.3 um is a wide Metal1 line under M1.e
    ring = guard_ring(core, "p", width=width)
    inner = ring.ring["inner"]
    child = ring.region("Metal1") & db.Region(inner)
    gaps = [inner.top - child.bbox().top, child.bbox().bottom - inner.bottom,
            child.bbox().left - inner.left, inner.right - child.bbox().right]
    assert min(gaps) >= space
    assert min(gaps) < space + 100


def test_n_ring_refuses_a_child_with_nmos(core):
    fails(core, "tap", "port B is its substrate", tap="n")
    fails(core, "tap", "N+ diffusion lies in substrate", tap="n", net="GR")


def test_ring_must_tie_the_bulk_that_it_replaces():
    pmos = finger_array("pcore", "sg13_hv_pmos", 2, 1.0, 0.4, bulk=False)
    fails(pmos, "tap", "port B is its NWell", tap="p")
    guard_ring(pmos, "n")
    guard_ring(pmos, "p", net="GR")


@pytest.mark.parametrize("option", ["width", "space"])
def test_length_that_is_no_length(core, option):
    fails(core, option, "not a length", **{option: float("inf")})


@pytest.mark.parametrize("port", ["D", "G", "S"])
def test_ring_refuses_a_signal_port_as_its_net(core, port):
    fails(core, "net", f"{port} is the signal port", net=port)


def test_ring_net_names_the_bulk_that_it_ties(core):
    # a p ring ties the substrate, which is the tapless core's B
    fails(core, "net", "name the ring B", net="GR")
    tapped = finger_array("tapped", "sg13_hv_nmos", 2, 1.0, 0.45)
    fails(tapped, "net", "name the ring B", net="GR")
    guard_ring(tapped, "p")


def test_ring_refuses_a_tap_row_of_the_other_body():
    tapped = finger_array("ptapped", "sg13_hv_pmos", 2, 1.0, 0.4)
    fails(tapped, "tap", "port B is its NWell", tap="p")
    guard_ring(tapped, "p", net="GR")
    guard_ring(tapped, "n")


def test_ring_keeps_the_wide_line_space_of_the_child_metal():
    # M1.e applies beside lines wider than 0.3 um
    assert clearances("p", True, 300, 300)["Metal1"] == 180
    assert clearances("p", True, 300, 305)["Metal1"] == 220
    assert clearances("p", True, 305, 0)["Metal1"] == 220
    child = power_array("core", "sg13_hv_nmos", 8, 0.3, 0.45, current_ma=0.1, ratio=1, wiring_ohm=250)
    assert widest(child.region("Metal1")) == 1000
    ring = guard_ring(child, "p")
    gap = ring.ring["inner"].bottom - child.region("Metal1").bbox().bottom
    assert -gap >= 220
