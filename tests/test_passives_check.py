import pytest

from conftest import ROOT
from timpa.checks import passives
from timpa.checks.passives import InputError, compare, sections

DECK = """passive probe
Xone pa_one 0 pb_one 0 0 ladder
Xtwo ta_two ba_two tb_two bb_two plates
.end
"""
LADDER = """.subckt ladder PA MA PB MB B
XR1 PA A_1 B rppd w=2u l=10u
XR2 A_1 MA B rppd w=2u l=10u
XR3 PB MB B rppd w=2u l=10u
XRD1 B B B rppd w=2u l=10u
.ends ladder
"""
PLATES = """.subckt plates_core PA MA PB MB
XC1 PA MA cap_cmim w=10u l=10u
XC2 PB MB cap_cmim w=10u l=10u
XC3 PB MB cap_cmim w=10u l=10u
XCD4 MA MA cap_cmim w=10u l=10u
.ends plates_core
.subckt plates PA MA PB MB
Xcore PA MA PB MB plates_core
.ends plates
"""
# 260 ohm/sq for 5 squares and 35 ohm um over 2 um at each end; 1.5 fF/um2 over 100 um2 and 40 aF/um over 40 um
UNIT_OHM = 1335.0
UNIT_FF = 151.6


def probe(tmp_path, log):
    deck = tmp_path / "probe.sp"
    deck.write_text(DECK)
    (tmp_path / "ladder.spice").write_text(LADDER)
    (tmp_path / "plates.spice").write_text(PLATES)
    run = tmp_path / "runs" / passives.RUN
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    return deck, tmp_path / "runs"


def log_of(r_a, r_b, c_a, c_b):
    return f"r_ohm_a_one = {r_a}\nr_ohm_b_one = {r_b}\nc_ff_a_two = {c_a}\nc_ff_b_two = {c_b}\n"


def test_hand_figures_of_units_and_sections(tmp_path):
    probe(tmp_path, "")
    assert sections(tmp_path / "ladder.spice", "ladder") == {"A": ("rppd", 2, UNIT_OHM), "B": ("rppd", 1, UNIT_OHM)}
    assert sections(tmp_path / "plates.spice", "plates") == {"A": ("cap_cmim", 1, pytest.approx(UNIT_FF)),
                                                              "B": ("cap_cmim", 2, pytest.approx(UNIT_FF))}


@pytest.mark.parametrize("scale, verdict", [(1.0, 0), (1.0299, 0), (0.9701, 0), (1.0301, 1), (0.9699, 1), (2.0, 1), (0.5, 1)])
@pytest.mark.parametrize("cell", ["ladder", "plates"])
def test_a_section_just_past_the_tolerance_fails(tmp_path, capsys, scale, verdict, cell):
    deck, runs = probe(tmp_path, log_of(2 * UNIT_OHM * scale, UNIT_OHM, UNIT_FF, 2 * UNIT_FF * scale))
    assert passives.main([str(deck), str(runs), str(tmp_path), cell]) == verdict
    assert ("PASSIVES PASS" in capsys.readouterr().out) == (verdict == 0)


@pytest.mark.parametrize("cell", ["ladder", "plates"])
def test_swapped_sections_fail(tmp_path, cell):
    deck, runs = probe(tmp_path, log_of(UNIT_OHM, 2 * UNIT_OHM, 2 * UNIT_FF, UNIT_FF))
    assert passives.main([str(deck), str(runs), str(tmp_path), cell]) == 1


@pytest.mark.parametrize("log, words", [
    (log_of(2 * UNIT_OHM, "nan", UNIT_FF, 2 * UNIT_FF), "not a positive figure"),
    (log_of(2 * UNIT_OHM, "-1335", UNIT_FF, 2 * UNIT_FF), "not a positive figure"),
    (log_of(2 * UNIT_OHM, "ohms", UNIT_FF, 2 * UNIT_FF), "not a number"),
    ("r_ohm_a_one = 2670\n", "r_ohm_b_one is printed 0 times"),
    (log_of(2 * UNIT_OHM, UNIT_OHM, UNIT_FF, 2 * UNIT_FF) * 2, "printed 2 times"),
])
def test_garbled_or_missing_figures_fail(tmp_path, log, words):
    deck, runs = probe(tmp_path, log)
    with pytest.raises(InputError, match=words):
        compare(deck, runs, tmp_path, "ladder")


def test_missing_inputs_fail(tmp_path, capsys):
    deck, runs = probe(tmp_path, log_of(2 * UNIT_OHM, UNIT_OHM, UNIT_FF, 2 * UNIT_FF))
    assert passives.main([str(deck), str(runs), str(tmp_path), "absent"]) == 1
    assert "absent is instantiated 0 times" in capsys.readouterr().out
    (tmp_path / "ladder.spice").unlink()
    assert passives.main([str(deck), str(runs), str(tmp_path), "ladder"]) == 1
    assert "cannot be read" in capsys.readouterr().out
    assert passives.main([str(deck), str(tmp_path / "nowhere"), str(tmp_path), "plates"]) == 1
    assert passives.main([str(tmp_path / "nodeck.sp"), str(runs), str(tmp_path), "plates"]) == 1


@pytest.mark.parametrize("netlist, words", [
    (LADDER.replace("w=2u l=10u\nXR2", "w=2u\nXR2"), "has no 'l'"),
    (LADDER.replace("XR3 PB MB B rppd", "XR3 PB MB B sg13_hv_nmos"), "not an rppd or cap_cmim"),
    (LADDER.replace("XR3 PB MB", "XR3 XB MB"), "names no section"),
    (LADDER.replace("XR2 A_1 MA B rppd w=2u", "XR2 A_1 MA B rppd w=1u"), "mixes units"),
    (LADDER.replace(".subckt ladder", ".subckt other"), "no subcircuit ladder"),
])
def test_garbled_netlists_fail(tmp_path, netlist, words):
    probe(tmp_path, "")
    (tmp_path / "ladder.spice").write_text(netlist)
    with pytest.raises(InputError, match=words):
        sections(tmp_path / "ladder.spice", "ladder")


def test_the_project_arrays_are_read_from_their_netlists(written):
    folder, _ = written
    assert sections(folder / "rppd_1to4.spice", "rppd_1to4") == {"A": ("rppd", 1, UNIT_OHM), "B": ("rppd", 4, UNIT_OHM)}
    found = sections(folder / "cmim_1to2.spice", "cmim_1to2")
    assert {section: count for section, (_, count, _) in found.items()} == {"A": 2, "B": 4}
    assert found["A"][2] == pytest.approx(UNIT_FF)
    for bench, cell in (("rppd", "rppd_1to4"), ("cmim", "cmim_1to2")):
        assert f" {cell}\n" in (ROOT / f"benches/primitives/{bench}.sp").read_text()
