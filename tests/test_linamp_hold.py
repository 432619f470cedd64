from pathlib import Path

import pytest

from timpa import spice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build/linamp/linamp.spice"
BENCH = ROOT / "benches/linamp/hold.sp"

# NBIAS's unit is a quarter of IREF: 10 uA into the 4-unit PMOS master, one unit out of it into NBIAS
UNITS_PER_IREF = 4


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.skip("run make first")
    return NETLIST


def deck(body, netlist):
    title, rest = body.split("\n", 1)
    return "\n".join([title, spice.header("tt", 27), f".include {netlist}", rest])


def pull_up_ua(folder, netlist):
    """The detector's pull-up alone at tt, 27 C, with H at half the supply, where the detector trips."""
    body = "\n".join([
        "detector pull-up alone",
        "Vdd vdd 0 {vdd}",
        "Vh h 0 {vdd/2}",
        "Xpull h 0 vdd vdd la_pullup",
        ".control",
        "op",
        "let pull_ua = i(vh)*1e6",
        "print pull_ua",
        ".endc",
        ".end",
    ])
    return spice.run(deck(body, netlist), folder, ["pull_ua"])["pull_ua"]


def test_the_hold_lets_go_at_four_times_the_pull_up(tmp_path, netlist):
    hand = UNITS_PER_IREF * pull_up_ua(tmp_path / "pull", netlist)
    figures = spice.run(deck(BENCH.read_text(), netlist), tmp_path / "hold",
                        ["iref_detect_ua", "iref_release_ua", "delay_us", "hold_leak_p_na", "hold_leak_n_na"])
    assert 3 < hand < 6
    assert figures["iref_detect_ua"] == pytest.approx(hand, rel=0.15)
    assert figures["iref_release_ua"] > figures["iref_detect_ua"]
    assert figures["delay_us"] > 1
