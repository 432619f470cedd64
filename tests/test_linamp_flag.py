import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import patched_linamp
from test_linamp_benches import DEFAULTS, LOAD_OHMS, ROOT, run, stand_in
from timpa import spice
from timpa.analysis.schematic import OPTIONS

FIGURES = ["sink_flag_pct", "sink_current_pct", "sink_err_pct", "source_flag_pct", "source_current_pct",
           "source_err_pct", "duty_err_pct"]
NETLIST = ROOT / "build/linamp/linamp.spice"
FAULT = ROOT / "tests/faults/flag_inputs_swapped.patch"

# the flag bench's sine at INP and its switching-stage source, the load's mean current plus or less the shift
OFFSET, SWING = 1.65, 1.15
MEAN = OFFSET / LOAD_OHMS
SHIFT = 0.03

# a stand-in loop with no output limit in reach, so the OUT pin current is linear in INP
FLAG_GM = 5

# DUTY of the stand-in switches within one time step, so each of the four edges in the two periods is placed
# to half of the bench's 1 ns step, 0.05 % of the window
RESOLUTION_PCT = 0.2

# the main devices' drain currents; ngspice gives the PSP devices' ids positive in normal conduction for
# either type, the PMOS from source to drain
PMOS_IDS = "@n.xdut.xpower.xmp.xcore.xm1.nsg13_hv_pmos[ids]"
NMOS_IDS = "@n.xdut.xpower.xmn.xcore.xm1.nsg13_hv_nmos[ids]"
COLUMNS = ["v(duty)", "i(vpin)", PMOS_IDS, NMOS_IDS]

# DUTY's threshold, half of VDD
HIGH = 1.65

# At tt, 27 C the flag lags the device currents by 11 ns on its rising edge and 15 ns on its falling one, and
# by up to 17.5 ns with 2 um receiver lengths. A window of 25 ns takes both, and fails a flag 10 ns slower.
WINDOW = 25e-9

# capacitive currents into OUT (CM2 and the output devices' overlap) keep the pin current within 0.66 mA of
# the device currents' difference at tt, 27 C
PIN_MATCH = 1e-3


class SampleError(Exception):
    pass


def above(level):
    """Percentage of the period in which the sine at INP is above level."""
    share = 0.5 - math.asin(min(1.0, max(-1.0, (level - OFFSET) / SWING))) / math.pi
    return 100 * share


def flag_hand(trip=0.0, drift=0.0, invert=False, gm=FLAG_GM):
    """Each run's figures for the stand-in, by hand.

    The OUT pin current is i = gm (INP - OUT) and OUT = 20 (i + Isw), with Isw the switching-stage source, so
    i = (INP/20 - Isw)/k with k = 1 + 1/(20 gm), and i is positive while INP is above 20 Isw. The stand-in's flag
    trips at i = trip + drift (OUT - 1.65), which at OUT = 20 (i + Isw) is
    d = (trip + drift (20 Isw - 1.65))/(1 - 20 drift), and DUTY is high while INP is above 20 (Isw + k d).
    The sine is above a level x for 1/2 - asin((x - 1.65)/1.15)/pi of its period. The 50 pF adds a current in
    quadrature, which moves both edges of a period alike and so leaves the duty.
    """
    k = 1 + 1 / (LOAD_OHMS * gm)
    figures = {}
    for name, source in (("sink", MEAN + SHIFT), ("source", MEAN - SHIFT)):
        threshold = (trip + drift * (LOAD_OHMS * source - OFFSET)) / (1 - LOAD_OHMS * drift)
        current = above(LOAD_OHMS * source)
        flag = above(LOAD_OHMS * (source + k * threshold))
        if invert:
            flag = 100 - flag
        figures |= {f"{name}_flag_pct": flag, f"{name}_current_pct": current, f"{name}_err_pct": abs(flag - current)}
    figures["duty_err_pct"] = max(figures["sink_err_pct"], figures["source_err_pct"])
    return figures


def check_against_hand(figures, hand):
    for name in FIGURES:
        assert figures[name] == pytest.approx(hand[name], abs=RESOLUTION_PCT), name
    assert figures["duty_err_pct"] == max(figures["sink_err_pct"], figures["source_err_pct"])


# sample checks of the schematic run

def read_samples(path, columns):
    """The columns that wrdata wrote with one time scale and a header, as one array a column."""
    path = Path(path)
    if not path.is_file():
        raise SampleError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or [word.lower() for word in lines[0].split()] != ["time", *columns]:
        raise SampleError(f"{path}: the header is not time {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SampleError(f"{path}:{number}: not a row of numbers: {line.strip()}") from None
        if len(values) != len(columns) + 1 or not all(math.isfinite(value) for value in values):
            raise SampleError(f"{path}:{number}: not {len(columns) + 1} finite numbers: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise SampleError(f"{path}: fewer than two samples")
    samples = np.array(rows).T
    if np.any(np.diff(samples[0]) <= 0):
        raise SampleError(f"{path}: time does not rise at every sample")
    return samples


def crossings(times, values, level):
    """(time, direction) of each crossing of level, interpolated between samples; direction 1 is upward."""
    high = values > level
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        before, after = values[index], values[index + 1]
        time = times[index] + (level - before) / (after - before) * (times[index + 1] - times[index])
        found.append((float(time), 1 if after > level else -1))
    return found


def flag_delays(times, duty, difference):
    """For each crossing of the current difference, the time until DUTY crosses HIGH the same way.

    A crossing that DUTY does not follow before the next one, or before the end, has an infinite delay.
    """
    currents = crossings(times, difference, 0.0)
    flags = crossings(times, duty, HIGH)
    delays = []
    for index, (time, direction) in enumerate(currents):
        end = currents[index + 1][0] if index + 1 < len(currents) else math.inf
        follow = [flag for flag, way in flags if way == direction and time <= flag < end]
        delays.append(follow[0] - time if follow else math.inf)
    return delays


def disagreements(times, duty, difference, window):
    """Times of the samples at which DUTY disagrees with the sign of the difference.

    The window after each crossing of the difference is left out, and so is the first window of the run,
    whose crossing may lie before the first sample.
    """
    excused = times < times[0] + window
    for time, _ in crossings(times, difference, 0.0):
        excused |= (times >= time) & (times <= time + window)
    wrong = (duty > HIGH) != (difference > 0)
    return [float(time) for time in times[wrong & ~excused]]


def probed(text):
    """flag.sp with the main devices' currents saved, and each run's samples written to run1.txt and run2.txt."""
    if text.count("\n.control\n") != 1:
        raise SampleError("flag.sp has not exactly one .control line")
    if len(re.findall(r"(?m)^tran ", text)) != 2:
        raise SampleError("flag.sp has not exactly two tran lines")
    text = text.replace("\n.control\n", f"\n.control\nsave all {PMOS_IDS} {NMOS_IDS}\nset wr_singlescale\n"
                                        "set wr_vecnames\n")
    runs = iter(("run1.txt", "run2.txt"))
    return re.sub(r"(?m)^tran .*$", lambda match: f"{match[0]}\nwrdata {next(runs)} {' '.join(COLUMNS)}", text)


def schematic_deck(bench, netlist, edit=lambda text: text):
    title, body = (ROOT / f"benches/linamp/{bench}.sp").read_text().split("\n", 1)
    assert body.count(DEFAULTS) == 1, bench
    return "\n".join([title, spice.header("tt", 27), OPTIONS, f".include {netlist}", edit(body)])


# flag bench on the stand-in

def test_flag_reads_no_error_for_an_exact_flag(tmp_path):
    figures = run(tmp_path, "flag", FIGURES, gm=FLAG_GM, isource=10, isink=10)
    check_against_hand(figures, flag_hand())


@pytest.mark.parametrize("trip", [3.4e-3, -3.4e-3, 2.6e-3, -2.6e-3])
def test_flag_trip_just_either_side_of_the_limit(tmp_path, trip):
    """A 3.4 mA trip reads 2.28 % in the run where it moves the level toward the sine's flatter peak, and 2.6 mA
    reads 1.73 %."""
    figures = run(tmp_path, "flag", FIGURES, gm=FLAG_GM, isource=10, isink=10, trip=trip)
    hand = flag_hand(trip=trip)
    check_against_hand(figures, hand)
    assert (figures["duty_err_pct"] > 2.0) is (abs(trip) > 3e-3)


@pytest.mark.parametrize("drift", [1e-3, -1e-3])
def test_flag_takes_the_worse_run(tmp_path, drift):
    """A 1.5 mA trip that moves 1 mA for each volt of OUT reads 1.42 % where OUT is high and 0.60 % where it is low.

    The sink run's crossings are at OUT = 2.25 V and the source run's at 1.05 V, so a drift of either sign makes
    a different run the worse.
    """
    figures = run(tmp_path, "flag", FIGURES, gm=FLAG_GM, isource=10, isink=10, trip=1.5e-3, drift=drift)
    hand = flag_hand(trip=1.5e-3, drift=drift)
    check_against_hand(figures, hand)
    worse, better = ("sink", "source") if drift > 0 else ("source", "sink")
    assert figures[f"{worse}_err_pct"] > figures[f"{better}_err_pct"] + 2 * RESOLUTION_PCT
    assert figures["duty_err_pct"] == figures[f"{worse}_err_pct"]


@pytest.mark.parametrize("trip, worse", [(1.0, "source"), (-1.0, "sink")])
def test_flag_stuck_at_either_level(tmp_path, trip, worse):
    """Stuck low, DUTY reads the current's own duty as its error, 32.5 % and 67.5 %; stuck high, the rest."""
    figures = run(tmp_path, "flag", FIGURES, gm=FLAG_GM, isource=10, isink=10, trip=trip)
    check_against_hand(figures, flag_hand(trip=trip))
    assert figures["duty_err_pct"] == figures[f"{worse}_err_pct"]
    assert figures["duty_err_pct"] == pytest.approx(67.47, abs=RESOLUTION_PCT)


def test_flag_inverted_reads_the_other_share(tmp_path):
    """Inverted, DUTY is high for 67.5 % in the sink run and 32.5 % in the source run, 34.9 % off in each."""
    figures = run(tmp_path, "flag", FIGURES, gm=FLAG_GM, isource=10, isink=10, invert=1)
    check_against_hand(figures, flag_hand(invert=True))
    assert figures["duty_err_pct"] == pytest.approx(34.94, abs=RESOLUTION_PCT)


@pytest.mark.parametrize("pins", ["IMON", "DUTY IMON SPARE"])
def test_flag_wrong_pin_count_raises(tmp_path, pins):
    text = stand_in()
    assert " DUTY IMON\n" in text
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "flag", FIGURES, text=text.replace(" DUTY IMON\n", f" {pins}\n", 1))
    assert 'parameters for subcircuit type "linamp"' in (tmp_path / "flag/run.log").read_text()


# the sample checks on made-up waveforms

def waveforms(rise_lag, fall_lag):
    """1 ns samples of a difference that is a 2 MHz sine less 0.3 of its amplitude, and a DUTY that follows its
    upward crossings after rise_lag and its downward ones after fall_lag.

    Of two copies of the sign, delayed by each lag, both are high after the longer lag of a rise and one is
    still high until the longer lag of a fall.
    """
    times = np.arange(0, 1e-6, 1e-9)
    difference = np.sin(2 * np.pi * 2e6 * times) - 0.3
    first = np.sin(2 * np.pi * 2e6 * (times - rise_lag)) - 0.3 > 0
    second = np.sin(2 * np.pi * 2e6 * (times - fall_lag)) - 0.3 > 0
    high = first & second if rise_lag >= fall_lag else first | second
    return times, np.where(high, 3.3, 0.0), difference


@pytest.mark.parametrize("rise_lag, fall_lag", [(10e-9, 4e-9), (4e-9, 10e-9)])
def test_delays_of_each_edge(rise_lag, fall_lag):
    times, duty, difference = waveforms(rise_lag, fall_lag)
    delays = flag_delays(times, duty, difference)
    directions = [direction for _, direction in crossings(times, difference, 0.0)]
    assert directions == [1, -1, 1, -1]
    for delay, direction in zip(delays, directions):
        assert delay == pytest.approx(rise_lag if direction > 0 else fall_lag, abs=0.6e-9)
    assert max(delays) == pytest.approx(10e-9, abs=0.6e-9)


# the samples are 1 ns apart, so a window 1 ns short of the delay leaves out exactly one sample a crossing
@pytest.mark.parametrize("window, agrees", [(10.5e-9, True), (9e-9, False)])
def test_window_just_either_side_of_the_delay(window, agrees):
    times, duty, difference = waveforms(10e-9, 10e-9)
    found = disagreements(times, duty, difference, window)
    assert (found == []) is agrees
    if not agrees:
        assert len(found) == 4


def test_inverted_flag_or_negated_currents_disagree():
    times, duty, difference = waveforms(1e-9, 1e-9)
    assert disagreements(times, duty, difference, WINDOW) == []
    assert len(disagreements(times, 3.3 - duty, difference, WINDOW)) > 800
    assert len(disagreements(times, duty, -difference, WINDOW)) > 800


def test_flag_that_misses_a_crossing_has_no_delay():
    times, duty, difference = waveforms(1e-9, 1e-9)
    duty[times > 600e-9] = 3.3
    delays = flag_delays(times, duty, difference)
    assert delays[:3] == pytest.approx([1e-9, 1e-9, 1e-9], abs=0.6e-9)
    assert math.isinf(delays[3])


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("time v(duty)\n0 0\n1e-9 0\n", "header"),
    ("time v(duty) i(vpin) a b\n0 0 0 0 0\n1e-9 0 x 0 0\n", "not a row"),
    ("time v(duty) i(vpin) a b\n0 0 0 0 0\n1e-9 0 0 0\n", "finite"),
    ("time v(duty) i(vpin) a b\n0 0 0 0 0\n1e-9 0 nan 0 0\n", "finite"),
    ("time v(duty) i(vpin) a b\n0 0 0 0 0\n", "fewer"),
    ("time v(duty) i(vpin) a b\n0 0 0 0 0\n0 0 0 0 0\n", "does not rise"),
])
def test_garbled_samples_raise(tmp_path, text, message):
    path = tmp_path / "run1.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SampleError, match=message):
        read_samples(path, ["v(duty)", "i(vpin)", "a", "b"])


# schematic

def test_schematic_flag_follows_the_device_currents(tmp_path):
    """Both runs of flag.sp at tt, 27 C, DUTY against the sign of the main PMOS current less the main NMOS one."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make")
    figures = spice.run(schematic_deck("flag", NETLIST, probed), tmp_path, FIGURES)
    assert figures["duty_err_pct"] <= 2.0, figures

    for name in ("run1.txt", "run2.txt"):
        times, duty, pin, pmos, nmos = read_samples(tmp_path / name, COLUMNS)
        difference = pmos - nmos
        assert np.max(np.abs(difference - pin)) < PIN_MATCH, name
        assert [direction for _, direction in crossings(times, difference, 0.0)] in ([1, -1, 1, -1], [-1, 1, -1, 1]), name
        delays = flag_delays(times, duty, difference)
        assert max(delays) < WINDOW, (name, delays)
        assert disagreements(times, duty, difference, WINDOW) == [], name


def test_schematic_swapped_flag_inputs_fail_both_flag_rows(tmp_path):
    netlist = patched_linamp(tmp_path, FAULT)
    cell = re.search(r"(?ms)^\.subckt linamp_flag .*?^\.ends", netlist.read_text())
    assert cell and "XMFN F GSP " in cell[0] and "XMFP F GSN " in cell[0], "the netlist is not the patched one"

    flagdc = spice.run(schematic_deck("flagdc", netlist), tmp_path / "flagdc", ["err_ma", "trip_ma"])
    flag = spice.run(schematic_deck("flag", netlist), tmp_path / "flag", FIGURES)
    assert flagdc["err_ma"] > 1.0, flagdc
    assert flag["duty_err_pct"] > 2.0, flag
