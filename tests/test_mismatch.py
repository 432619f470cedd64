import math

import pytest

from conftest import ROOT
from timpa.checks import mismatch
from timpa.checks.mismatch import InputError, avt_mv_um, compare, pair_sigma_mv

PAIR = """.subckt wide DA DB GA GB S B
XMA DA GA S B sg13_hv_nmos w=40u ng=8 l=1u m=1
XMB DB GB S B sg13_hv_nmos w=40u ng=8 l=1u m=1
.ends wide
"""
# sqrt(2) x 7 mV um over the root of 40 um2, from the kit's 0.007 V um for sg13_hv_nmos
WIDE_SIGMA = math.sqrt(2) * 7 / math.sqrt(40)


def test_kit_mismatch_of_the_hv_devices():
    assert avt_mv_um("sg13_hv_nmos") == pytest.approx(7.0)
    assert avt_mv_um("sg13_hv_pmos") == pytest.approx(4.5)
    with pytest.raises(InputError, match="not a MOS device"):
        avt_mv_um("nokit_nmos")


def test_missing_or_garbled_kit_file_fails(tmp_path):
    with pytest.raises(InputError, match="cannot be read"):
        avt_mv_um("sg13_hv_nmos", tmp_path)
    models = tmp_path / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    library = models / "sg13g2_moshv_mismatch.lib"
    library.write_text(".param sg13g2_hv_nmos_delvto_mm = seven\n")
    with pytest.raises(InputError, match="not a number"):
        avt_mv_um("sg13_hv_nmos", tmp_path)
    library.write_text(".param sg13g2_hv_pmos_delvto_mm = 0.0045\n")
    with pytest.raises(InputError, match="given 0 times"):
        avt_mv_um("sg13_hv_nmos", tmp_path)


def test_hand_sigma_of_a_40_um2_pair(tmp_path):
    netlist = tmp_path / "wide.spice"
    netlist.write_text(PAIR)
    sigma, drawn = pair_sigma_mv(netlist, "wide")
    assert sigma == pytest.approx(WIDE_SIGMA)
    assert sigma == pytest.approx(1.565, abs=0.001)
    assert drawn == {"DA": (40.0, 4), "DB": (40.0, 4)}


def test_hand_sigma_of_the_linamp_pairs_from_their_netlists(written):
    folder, _ = written
    sigma, drawn = pair_sigma_mv(folder / "nhv_pair_linamp.spice", "nhv_pair_linamp")
    assert sigma == pytest.approx(WIDE_SIGMA)
    assert drawn == {"DA": (40.0, 4), "DB": (40.0, 4)}
    sigma, _ = pair_sigma_mv(folder / "phv_pair_linamp.spice", "phv_pair_linamp")
    assert sigma == pytest.approx(math.sqrt(2) * 4.5 / math.sqrt(40))


def test_a_side_without_devices_fails(tmp_path):
    netlist = tmp_path / "wide.spice"
    netlist.write_text(PAIR.replace("XMB DB", "XMB DA"))
    with pytest.raises(InputError, match="no device of wide has its drain on DB"):
        pair_sigma_mv(netlist, "wide")
    with pytest.raises(InputError, match="no subcircuit other"):
        pair_sigma_mv(netlist, "other")


def write_case(folder, three_sigmas, count=30, tags=None):
    """A deck, netlists and sample logs whose offsets have the given 3 sigma about a mean of 0.5 mV."""
    tags = tags or [f"p{index}" for index in range(len(three_sigmas))]
    netlists = folder / "netlists"
    netlists.mkdir()
    lines = ["pair probe"]
    for tag in tags:
        netlists.joinpath(f"cell_{tag}.spice").write_text(PAIR.replace("wide", f"cell_{tag}"))
        lines.append(f"X{tag} da db ga gb s 0 cell_{tag}")
    deck = folder / "pair.sp"
    deck.write_text("\n".join(lines) + "\n")
    runs = folder / "runs"
    for sample in range(count):
        run = runs / f"tt_sample_{sample + 1}"
        run.mkdir(parents=True)
        text = []
        for tag, three_sigma in zip(tags, three_sigmas):
            # alternate signs give a sample sigma of a times the root of n over n - 1
            step = three_sigma / 3 / math.sqrt(count / (count - 1))
            text.append(f"vos_signed_mv_{tag}  =  {0.5 + (step if sample % 2 else -step)!r}")
        run.joinpath("run.log").write_text("\n".join(text) + "\n")
    return deck, runs, netlists


@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False), (1.0, True)])
def test_a_ratio_just_inside_and_just_past_the_factor(tmp_path, ratio, passes):
    deck, runs, netlists = write_case(tmp_path, [3 * WIDE_SIGMA * ratio])
    rows = compare(deck, runs, netlists)
    assert rows[0][3] == pytest.approx(3 * WIDE_SIGMA * ratio)
    assert mismatch.main([str(deck), str(runs), str(netlists)]) == (0 if passes else 1)


@pytest.mark.parametrize("ratios", [(1.0, 1.7), (1.7, 1.0), (0.5, 1.0), (1.0, 0.5)])
def test_one_pair_outside_fails_in_either_order(tmp_path, ratios, capsys):
    deck, runs, netlists = write_case(tmp_path, [3 * WIDE_SIGMA * ratio for ratio in ratios])
    assert mismatch.main([str(deck), str(runs), str(netlists)]) == 1
    assert "MISMATCH FAIL: 1 pairs" in capsys.readouterr().out


def test_missing_and_garbled_runs_fail(tmp_path, capsys):
    deck, runs, netlists = write_case(tmp_path, [3 * WIDE_SIGMA])
    arguments = [str(deck), str(runs), str(netlists)]
    assert mismatch.main(arguments) == 0

    log = runs / "tt_sample_7/run.log"
    good = log.read_text()
    log.write_text(good.replace("vos_signed_mv_p0", "vos_signed_mv_other"))
    assert mismatch.main(arguments) == 1
    assert "no vos_signed_mv_p0" in capsys.readouterr().out
    log.write_text("vos_signed_mv_p0 = 1.2.3\n")
    assert mismatch.main(arguments) == 1
    log.write_text("vos_signed_mv_p0 = nan\n")
    assert mismatch.main(arguments) == 1
    log.unlink()
    assert mismatch.main(arguments) == 1
    assert "cannot be read" in capsys.readouterr().out
    log.write_text(good)

    (netlists / "cell_p0.spice").unlink()
    assert mismatch.main(arguments) == 1
    assert mismatch.main([str(deck), str(tmp_path / "nowhere"), str(netlists)]) == 1
    deck.write_text("pair probe\n")
    assert mismatch.main(arguments) == 1


def test_too_few_samples_fail(tmp_path, capsys):
    deck, runs, netlists = write_case(tmp_path, [3 * WIDE_SIGMA], count=9)
    assert mismatch.main([str(deck), str(runs), str(netlists)]) == 1
    assert "9 mismatch samples, fewer than 10" in capsys.readouterr().out


def test_the_pair_bench_names_every_pair_once():
    found = mismatch.instances(ROOT / "benches/primitives/pair.sp")
    assert sorted(found.values()) == ["nhv_pair_linamp", "nhv_pair_min", "phv_pair_linamp", "phv_pair_min"]
