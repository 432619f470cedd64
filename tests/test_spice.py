import pytest

from timpa import spice
from timpa.spice import SpiceError, header, parse, run

RESISTOR = """* one resistor
{header}
V1 a 0 1
R1 a 0 1k
.control
op
let current = -i(V1)
print current
{extra}
.endc
.end
"""


def test_parse_reads_each_name_once():
    text = "Circuit: * bench\nidum = 1.681856e-04\nother = 3\n  vgs_n               =  7.018166e-01\n"
    assert parse(text, ["idum", "vgs_n"]) == {"idum": 1.681856e-04, "vgs_n": 0.7018166}


def test_parse_fails_on_a_missing_name():
    with pytest.raises(SpiceError, match="printed no gm"):
        parse("idum = 1e-4\n", ["idum", "gm"])
    with pytest.raises(SpiceError, match="printed no idum"):
        parse("", ["idum"])


def test_parse_fails_on_a_repeated_name():
    with pytest.raises(SpiceError, match="idum is printed twice"):
        parse("idum = 1e-4\nidum = 1e-4\n", ["idum"])


@pytest.mark.parametrize("word", ["one", "1.0e-3,0.0e+00", "1e-4V", "1_0"])
def test_parse_fails_on_a_non_number(word):
    with pytest.raises(SpiceError, match="not a number"):
        parse(f"idum = {word}\n", ["idum"])


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "-inf"])
def test_parse_fails_on_a_non_finite_number(word):
    with pytest.raises(SpiceError, match=f"idum is not a number: {word}"):
        parse(f"idum = {word}\n", ["idum"])


def test_header_refuses_another_corner():
    with pytest.raises(SpiceError, match="'nokit' is not one of tt, ss, ff"):
        header("nokit", 27)


def test_header_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        header("tt", 27)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="no SG13G2 ngspice models"):
        header("tt", 27)


def test_header_picks_the_corner_and_mismatch_sections():
    lines = header("ss", 125, mismatch=True, seed=7).splitlines()
    assert lines[0].endswith("cornerMOSlv.lib mos_ss_mismatch")
    assert lines[1].endswith("cornerMOShv.lib mos_ss_mismatch")
    assert lines[2].endswith("cornerRES.lib res_wcs_mismatch")
    assert lines[3].endswith("cornerCAP.lib cap_wcs_mismatch")
    assert lines[4:] == [".option seed=7", ".temp 125", ".param vdd=3.3"]


@pytest.mark.parametrize("temp, seed, message", [
    ("27", 1, "temperature"), (176, 1, "temperature"), (27, 1.5, "seed"), (27, 0, "seed"),
])
def test_header_refuses_a_bad_temperature_or_seed(temp, seed, message):
    with pytest.raises(SpiceError, match=message):
        header("tt", temp, seed=seed)


def test_header_takes_the_ends_of_its_range():
    assert ".temp -55" in header("tt", -55)
    assert ".temp 175" in header("tt", 175)
    with pytest.raises(SpiceError, match="temperature"):
        header("tt", -55.1)


def test_parse_needs_a_list_of_names():
    with pytest.raises(SpiceError, match="list of figure names"):
        parse("idum = 1\n", "idum")


def test_run_returns_the_figures(tmp_path):
    deck = RESISTOR.format(header=header("tt", 27), extra="")
    assert run(deck, tmp_path, ["current"]) == {"current": pytest.approx(1e-3)}
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1\n")


def test_run_fails_on_an_unknown_model(tmp_path):
    deck = RESISTOR.format(header=header("tt", 27), extra="").replace(
        "R1 a 0 1k", "X1 a a 0 0 nokit_nmos w=1u l=1u")
    with pytest.raises(SpiceError, match="with status 1"):
        run(deck, tmp_path, ["current"])


def test_run_fails_on_a_missing_vector(tmp_path):
    deck = RESISTOR.format(header=header("tt", 27), extra="let broken = nosuchvector + 1")
    with pytest.raises(SpiceError, match="reported trouble.*checkvalid"):
        run(deck, tmp_path, ["current"])


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = RESISTOR.format(header=header("tt", 27), extra="dc V1 0 1 0.1\nmeas dc never when v(a) = 5")
    with pytest.raises(SpiceError, match="reported trouble"):
        run(deck, tmp_path, ["current"])


def test_run_takes_error_in_a_title(tmp_path):
    deck = "* offset error of a divider" + RESISTOR.format(header=header("tt", 27), extra="").split("\n", 1)[1]
    assert run(deck, tmp_path, ["current"]) == {"current": pytest.approx(1e-3)}


def test_run_fails_on_a_figure_not_printed(tmp_path):
    deck = RESISTOR.format(header=header("tt", 27), extra="")
    with pytest.raises(SpiceError, match="printed no voltage"):
        run(deck, tmp_path, ["current", "voltage"])


def test_run_fails_without_ngspice(tmp_path, monkeypatch):
    deck = RESISTOR.format(header=header("tt", 27), extra="")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice did not start"):
        run(deck, tmp_path / "run", ["current"])
