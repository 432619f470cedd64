import re

import pytest

from conftest import ROOT, run_with, schematic_sim
from test_power_benches import deck, value

BENCHES = ("rppd", "cmim")
PORTS = {"rppd_min": "PA MA PB MB B", "rppd_1to4": "PB MB PA MA B", "cmim_min": "PA MA", "cmim_2p": "PA MA",
         "cmim_2x4p": "PA MA PB MB", "cmim_1to2": "PB MB PA MA"}
# tag: cell, units of A and of B
RPPD = {"min": ("rppd_min", 2, 1), "14": ("rppd_1to4", 1, 4)}
CMIM = {"2x4": ("cmim_2x4p", 4, 4), "1to2": ("cmim_1to2", 2, 4)}
# the worst in the first array, in the second, and negative
DEVIATIONS = [(1.5, -0.5), (-0.5, 1.5), (0.25, -2.0)]
# a source's name gives the port it must reach: Vmin_a on PA (rppd), Vbb_2x4 on MB (cmim)
SOURCES = {"rppd": re.compile(r"V(?P<tag>\w+)_(?P<section>[ab])$"),
           "cmim": re.compile(r"V(?P<plate>[tb])(?P<section>[ab])_(?P<tag>\w+)$")}


def arrays(cells, bench):
    return {cell.name: cell for cell in cells if hasattr(cell, bench)}


def parameters(bench):
    """Every .param and .csparam of a bench."""
    text = (ROOT / f"benches/primitives/{bench}.sp").read_text()
    lines = [line for line in text.splitlines() if line.startswith((".param", ".csparam"))]
    return dict(re.findall(r"(\w+)=([^\s{}]+)", "\n".join(lines)))


def stand_ins(element, values):
    """Stand-in cells with one element across each named pair of ports (cell -> {"PA MA": value})."""
    parts = []
    for cell, elements in values.items():
        body = "\n".join(f"{element}{index} {ends} {amount}" for index, (ends, amount) in enumerate(elements.items()))
        parts.append(f".subckt {cell} {PORTS[cell]}\n{body}\n.ends {cell}")
    return "\n".join(parts)


def rppd_values(deviations):
    """1 kohm units, section A off its design ratio to B by the deviation (%)."""
    return {cell: {"PA MA": units_a * 1000 * (1 + deviation / 100), "PB MB": units_b * 1000}
            for (cell, units_a, units_b), deviation in zip(RPPD.values(), deviations)}


def cmim_values(deviations):
    """100 fF units, section B off its design ratio to A by the deviation (%)."""
    values = {"cmim_min": {"PA MA": "1234.5f"}, "cmim_2p": {"PA MA": "2000f"}}
    for (cell, units_a, units_b), deviation in zip(CMIM.values(), deviations):
        values[cell] = {"PA MA": f"{units_a * 100}f", "PB MB": f"{units_b * 100 * (1 + deviation / 100)}f"}
    return values


def assert_worst(printed, deviations):
    worst = max(deviations, key=abs)
    assert printed["ratio_err_pct"] == pytest.approx(abs(worst), abs=1e-6)
    assert printed["ratio_dev_pct"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_holds_every_array_and_its_units(written, bench):
    _, cells = written
    drawn = arrays(cells, bench)
    _, instances = deck(bench)
    assert sorted(instances.values()) == sorted(drawn)

    # an array of one section has no ratio, so no units
    given = parameters(bench)
    for tag, name in instances.items():
        units = getattr(drawn[name], bench)["units"]
        wanted = {f"units_{tag}_{section.lower()}": count for section, count in units.items()} if len(units) > 1 else {}
        assert {key: value(number) for key, number in given.items() if key.startswith(f"units_{tag}_")} == wanted, name


@pytest.mark.parametrize("bench", BENCHES)
def test_bench_sources_reach_their_own_ports(written, bench):
    _, cells = written
    drawn = arrays(cells, bench)
    lines = [line.split() for line in (ROOT / f"benches/primitives/{bench}.sp").read_text().splitlines()]
    instances = {words[0][1:]: words[1:] for words in lines if words and words[0].startswith("X")}

    driven = {}
    for words in lines:
        match = words and SOURCES[bench].match(words[0])
        if match:
            found = match.groupdict()
            port = ("M" if found.get("plate") == "b" else "P") + found["section"].upper()
            driven[found["tag"], port] = words[1]

    # every port that no source drives is held at ground
    for tag, words in instances.items():
        ports = drawn[words[-1]].subckt.ports
        assert words[:-1] == [driven.pop((tag, port), "0") for port in ports], tag
    assert not driven


@pytest.mark.parametrize("deviations", DEVIATIONS)
def test_rppd_bench_reads_each_section_and_the_worst(tmp_path, deviations):
    values = rppd_values(deviations)
    done, printed = run_with(tmp_path, "rppd", stand_ins("R", values))
    assert done.returncode == 0, done.stdout + done.stderr
    for (tag, (cell, _, _)), deviation in zip(RPPD.items(), deviations):
        assert printed[f"r_ohm_a_{tag}"] == pytest.approx(values[cell]["PA MA"], rel=1e-6), tag
        assert printed[f"r_ohm_b_{tag}"] == pytest.approx(values[cell]["PB MB"], rel=1e-6), tag
        assert printed[f"ratio_dev_pct_{tag}"] == pytest.approx(deviation, abs=1e-6), tag
    assert_worst(printed, deviations)


@pytest.mark.parametrize("deviations", DEVIATIONS)
def test_cmim_bench_reads_each_section_and_the_worst(tmp_path, deviations):
    done, printed = run_with(tmp_path, "cmim", stand_ins("C", cmim_values(deviations)))
    assert done.returncode == 0, done.stdout + done.stderr
    assert printed["c_ff_a_min"] == pytest.approx(1234.5, rel=1e-4)
    assert printed["c_ff_a_2p"] == pytest.approx(2000, rel=1e-4)
    for (tag, (_, units_a, units_b)), deviation in zip(CMIM.items(), deviations):
        assert printed[f"c_ff_a_{tag}"] == pytest.approx(units_a * 100, rel=1e-4), tag
        assert printed[f"c_ff_b_{tag}"] == pytest.approx(units_b * 100 * (1 + deviation / 100), rel=1e-4), tag
        assert printed[f"ratio_dev_pct_{tag}"] == pytest.approx(deviation, abs=1e-6), tag
    assert_worst(printed, deviations)


@pytest.mark.parametrize("ends", ["PA MB", "PB MA"])
def test_cmim_bench_reads_no_coupling_between_sections(tmp_path, ends):
    """Every plate but the driven top plate is at 0 V and only that section's bottom plate is read."""
    plain = run_with(tmp_path, "cmim", stand_ins("C", cmim_values((0.5, -0.5))))[1]
    values = cmim_values((0.5, -0.5))
    for cell, _, _ in CMIM.values():
        values[cell][ends] = "500f"
    done, coupled = run_with(tmp_path, "cmim", stand_ins("C", values))
    assert done.returncode == 0, done.stdout + done.stderr
    assert coupled == pytest.approx(plain, rel=1e-9)


@pytest.mark.parametrize("bench, cell, ends, words", [
    ("rppd", "rppd_min", "PB MB", "rppd array min has a section that carries no current"),
    ("rppd", "rppd_1to4", "PA MA", "rppd array 14 has a section that carries no current"),
    ("cmim", "cmim_2x4p", "PB MB", "cmim section b_2x4 has no capacitance"),
    ("cmim", "cmim_2x4p", "PA MA", "cmim section a_2x4 has no capacitance"),
    ("cmim", "cmim_1to2", "PA MA", "cmim section a_1to2 has no capacitance"),
])
def test_bench_prints_no_worst_for_a_missing_section(tmp_path, bench, cell, ends, words):
    """An open resistor section or an empty capacitor section is named, and no worst is left to judge."""
    values = {"rppd": rppd_values, "cmim": cmim_values}[bench]((0.1, 0.1))
    del values[cell][ends]
    done, printed = run_with(tmp_path, bench, stand_ins("R" if bench == "rppd" else "C", values))
    assert words in done.stdout
    assert "ratio_err_pct" not in printed and "ratio_dev_pct" not in printed, done.stdout


@pytest.mark.parametrize("bench, reading, nominal, tolerance", [("rppd", "r_ohm_b_min", 393.9, 0.005),
                                                                ("cmim", "c_ff_a_2p", 1999, 0.002)])
def test_bench_on_the_schematic(written, tmp_path, bench, reading, nominal, tolerance):
    """The schematic has no wiring, so every array holds its design ratio.

    One rppd_min unit of 0.5 by 0.5 um is 260 ohm/sq times l / (w + 0.012 um) plus 2 x 35 ohm um / w in the PDK model.
    """
    folder, cells = written
    drawn = arrays(cells, bench)
    done = schematic_sim(folder, drawn, bench, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    runs = dict(re.findall(rf"^{bench} tt temp=(-?\d+): (.*)$", done.stdout, re.M))
    assert sorted(runs) == ["-40", "125", "27"], done.stdout

    sections = {tag: getattr(drawn[name], bench)["units"] for tag, name in deck(bench)[1].items()}
    ratios = sorted(f"ratio_dev_pct_{tag}" for tag, units in sections.items() if len(units) > 1)
    for line in runs.values():
        figures = {name: float(number) for name, number in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
        assert sorted(name for name in figures if name.startswith("ratio_dev_pct_")) == ratios, line
        assert all(abs(figures[name]) < 0.01 for name in ratios), line
    assert float(re.search(rf"{reading}=([-+0-9.eE]+)", runs["27"])[1]) == pytest.approx(nominal, rel=tolerance)
