import re

import pytest

from conftest import run_with, schematic_sim
from test_power_benches import deck, value

PAIR_PORTS = ["DA", "DB", "GA", "GB", "S", "B"]
MIRROR_PORTS = ["IN", "OUT", "CASB", "S", "B"]


def cells_with(cells, ports):
    return {cell.name: cell for cell in cells if cell.subckt.ports == ports}


def test_benches_hold_every_pair_and_mirror(written):
    _, cells = written
    for bench, ports in (("pair", PAIR_PORTS), ("mirror", MIRROR_PORTS)):
        _, instances = deck(bench)
        assert sorted(instances.values()) == sorted(cells_with(cells, ports)), bench


def test_pair_tails_are_1_ua_per_um_of_device_width(written):
    _, cells = written
    parameters, instances = deck("pair")
    for tag, name in instances.items():
        child = cells_with(cells, PAIR_PORTS)[name].child
        width = sum(float(line.split("w=")[1].split("u")[0]) for line in subckt_devices(child) if " DA " in f" {line} ")
        assert value(parameters[f"tail_{tag}"]) == pytest.approx(width * 1e-6), name


def subckt_devices(cell):
    """Device lines of a cell's subcircuit and its children, nets as written."""
    lines = [line for line in cell.subckt.lines if not line.split()[-1].endswith(("_upper", "_lower"))]
    for child in cell.subckt.children:
        lines += child.lines
    return lines


def test_mirror_ratios_and_currents_are_the_generators(written):
    _, cells = written
    parameters, instances = deck("mirror")
    for tag, name in instances.items():
        drawn = cells_with(cells, MIRROR_PORTS)[name].mirror
        assert int(parameters[f"ratio_{tag}"]) == drawn["ratio"], name
        assert value(parameters[f"iin_{tag}"]) == pytest.approx(drawn["current_ma"] / drawn["ratio"] * 1e-3), name


def pair_stand_ins(offsets_mv):
    """Exponential pairs whose drain currents cross where GA less GB equals the offset."""
    parts = []
    for cell, offset in offsets_mv.items():
        volts = offset / 1000
        if cell.startswith("n"):
            body = (f"BA DA S I = 1u*exp((v(GA) - ({volts}) - v(S)) / 0.04)\n"
                    f"BB DB S I = 1u*exp((v(GB) - v(S)) / 0.04)")
        else:
            body = (f"BA S DA I = 1u*exp((v(S) - v(GA) + ({volts})) / 0.04)\n"
                    f"BB S DB I = 1u*exp((v(S) - v(GB)) / 0.04)")
        parts.append(f".subckt {cell} DA DB GA GB S B\n{body}\n.ends {cell}")
    return "\n".join(parts)


PAIRS = ("nhv_pair_min", "nhv_pair_linamp", "phv_pair_min", "phv_pair_linamp")


@pytest.mark.parametrize("offsets", [(3.0, -5.0, 1.0, 0.5), (-5.0, 3.0, 0.5, 1.0), (0.2, 0.1, -0.3, 4.5)])
def test_pair_bench_reads_each_offset_and_the_worst(tmp_path, offsets):
    done, printed = run_with(tmp_path, "pair", pair_stand_ins(dict(zip(PAIRS, offsets))))
    assert done.returncode == 0, done.stdout + done.stderr
    for tag, offset in zip(("nmin", "nlin", "pmin", "plin"), offsets):
        assert printed[f"vos_signed_mv_{tag}"] == pytest.approx(offset, abs=0.01), tag
    worst = max(offsets, key=abs)
    assert printed["vos_mv"] == pytest.approx(abs(worst), abs=0.01)
    assert printed["vos_signed_mv"] == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("offsets", [(0.0, 250.0, 0.0, 0.0), (0.0, 0.0, 0.0, -250.0)])
def test_pair_bench_prints_no_worst_past_its_sweep(tmp_path, offsets):
    """An offset outside the swept 200 mV has no balance, so the run prints no figure to judge."""
    done, printed = run_with(tmp_path, "pair", pair_stand_ins(dict(zip(PAIRS, offsets))))
    assert "has no balance within the sweep" in done.stdout
    assert "vos_mv" not in printed and "vos_signed_mv" not in printed


def mirror_stand_ins(errors_pct, ratios):
    """Mirrors whose output is the input times the ratio and one plus the error."""
    parts = []
    for (cell, error), ratio in zip(errors_pct.items(), ratios):
        gain = ratio * (1 + error / 100)
        if cell.startswith("n"):
            body = f"RIN IN S 100k\nBOUT OUT S I = {gain}*v(IN,S)/100k"
        else:
            body = f"RIN S IN 100k\nBOUT S OUT I = {gain}*v(S,IN)/100k"
        parts.append(f".subckt {cell} IN OUT CASB S B\n{body}\n.ends {cell}")
    return "\n".join(parts)


MIRRORS = ("nhv_mirror_min", "nhv_mirror_1to1", "nhv_mirror_1to4", "phv_mirror_min", "phv_mirror_1to1", "phv_mirror_1to4")
RATIOS = (2, 1, 4, 2, 1, 4)


@pytest.mark.parametrize("errors", [(0.3, 0.1, -0.8, 0.2, 0.0, 0.1), (-0.8, 0.1, 0.3, 0.2, 0.0, 0.1),
                                    (0.1, 0.0, 0.2, -0.3, 0.1, 1.5)])
def test_mirror_bench_reads_each_ratio_and_the_worst(tmp_path, errors):
    done, printed = run_with(tmp_path, "mirror", mirror_stand_ins(dict(zip(MIRRORS, errors)), RATIOS))
    assert done.returncode == 0, done.stdout + done.stderr
    for tag, error in zip(("nmin", "n11", "n14", "pmin", "p11", "p14"), errors):
        assert printed[f"ratio_dev_pct_{tag}"] == pytest.approx(error, abs=1e-6), tag
    worst = max(errors, key=abs)
    assert printed["ratio_err_pct"] == pytest.approx(abs(worst), abs=1e-6)
    assert printed["ratio_dev_pct"] == pytest.approx(worst, abs=1e-6)


def test_mirror_bench_on_the_schematic(written, tmp_path):
    """On the schematic the bias mirrors hold their ratio well within the limit at tt."""
    folder, cells = written
    done = schematic_sim(folder, cells_with(cells, MIRROR_PORTS), "mirror", tmp_path)
    # the smallest mirror misses the row, so signoff sim exits 1; the figures are read all the same
    assert "SIGNOFF ERROR" not in done.stdout + done.stderr, done.stdout + done.stderr
    runs = [line for line in done.stdout.splitlines() if line.startswith("mirror tt ")]
    assert len(runs) == 3, done.stdout
    for line in runs:
        figures = {name: float(number) for name, number in re.findall(r"ratio_dev_pct_(\w+)=([-+0-9.eE]+)", line)}
        assert sorted(figures) == ["n11", "n14", "nmin", "p11", "p14", "pmin"], line
        assert all(abs(figures[tag]) < 0.5 for tag in ("n11", "n14", "p11", "p14")), line
