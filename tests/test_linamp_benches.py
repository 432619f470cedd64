import math
import re
from pathlib import Path

import pytest

from timpa import spice

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests/cases/linamp_standin.spice"
DEFAULTS = ".param vout=1.65 iout=0 code=16"

# the bench's load and the stand-in's loop figures
LOAD_OHMS = 20
LOAD_FARADS = 50e-12
GM = 0.5
COUT = 950e-12
DRIVE_GM = 4

# a sweep point that lands on the trip reads either way, so one 0.1 mA step is allowed
FLAG_STEP_MA = 0.11


def stand_in(**values):
    """The stand-in's text with the given parameter defaults."""
    head, body = STAND_IN.read_text().split("\n\n", 1)
    for name, value in values.items():
        head, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", head)
        assert count == 1, name
    return f"{head}\n\n{body}"


def deck(bench, model, vout=1.65, iout=0):
    title, body = (ROOT / f"benches/linamp/{bench}.sp").read_text().split("\n", 1)
    assert body.count(DEFAULTS) == 1, bench
    body = body.replace(DEFAULTS, f".param vout={vout} iout={iout} code=16")
    return "\n".join([title, spice.header("tt", 27), f".include {model}", body])


def run(tmp_path, bench, names, vout=1.65, iout=0, text=None, **values):
    folder = tmp_path / bench
    folder.mkdir()
    model = folder / "linamp.spice"
    model.write_text(text or stand_in(**values))
    return spice.run(deck(bench, model, vout, iout), folder, names)


def single_pole(gm, ohms, farads):
    """Unity-gain frequency, phase margin and follower bandwidth of gm into ohms and farads."""
    pole = 1 / (2 * math.pi * ohms * farads)
    gain = gm * ohms
    crossing = math.sqrt(gain**2 - 1)
    return {"ugf_mhz": pole * crossing / 1e6, "pm_deg": 180 - math.degrees(math.atan(crossing)),
            "f3db_mhz": pole * (1 + gain) / 1e6}


def two_pole(gm, farads, second):
    """Unity-gain frequency and phase margin with a second pole at second hertz."""
    first = 1 / (2 * math.pi * LOAD_OHMS * farads)
    gain = gm * LOAD_OHMS

    # |T| = 1 is a quadratic in the square of the frequency
    a, b = first**-2, second**-2
    square = (-(a + b) + math.sqrt((a + b) ** 2 + 4 * a * b * (gain**2 - 1))) / (2 * a * b)
    crossing = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))
    return {"ugf_mhz": crossing / 1e6, "pm_deg": margin}


def moved_50mv_ma(limit, gm):
    """Current at which a tanh-limited transconductor's input, and so OUT, has moved 50 mV."""
    return 1e3 * limit * math.tanh(gm * 0.05 / limit)


# flagdc

@pytest.mark.parametrize("trip", [0.5e-3, -1.2e-3])
def test_flagdc_reads_a_trip_on_either_side(tmp_path, trip):
    figures = run(tmp_path, "flagdc", ["err_ma", "trip_ma"], trip=trip)
    assert figures["err_ma"] == pytest.approx(abs(trip) * 1e3, abs=FLAG_STEP_MA)
    assert figures["trip_ma"] == pytest.approx(trip * 1e3, abs=FLAG_STEP_MA)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: flagdc steps iout by 0.1 mA, so a flag that trips at 1.05 mA reads "
                          "err_ma = 1.0 and meets the 1 mA limit")
def test_flagdc_fails_a_trip_just_past_the_limit(tmp_path):
    figures = run(tmp_path, "flagdc", ["err_ma", "trip_ma"], trip=1.05e-3)
    assert figures["err_ma"] > 1.0


def test_flagdc_inverted_flag_is_wrong_across_the_sweep(tmp_path):
    figures = run(tmp_path, "flagdc", ["err_ma", "trip_ma"], invert=1)
    assert figures["err_ma"] == pytest.approx(5.0, abs=1e-6)


# drive

@pytest.mark.parametrize("isource, isink", [(0.12, 0.12), (0.08, 0.12), (0.12, 0.08)])
def test_drive_reads_each_limit(tmp_path, isource, isink):
    """At 4 A/V OUT moves 50 mV at 111.7 mA below a 120 mA limit and at 78.9 mA below 80 mA."""
    names = ["isource_ma", "isink_ma", "source_move_mv", "sink_move_mv"]
    figures = run(tmp_path, "drive", names, gm=DRIVE_GM, isource=isource, isink=isink)
    for side, limit in (("source", isource), ("sink", isink)):
        assert figures[f"i{side}_ma"] == pytest.approx(moved_50mv_ma(limit, DRIVE_GM), abs=0.1), side
        if limit > 0.1:
            moved = 1e3 * limit / DRIVE_GM * math.atanh(0.1 / limit)
            assert figures[f"{side}_move_mv"] == pytest.approx(moved, abs=0.1), side


def test_drive_without_a_limit_reads_the_sweep_end(tmp_path):
    names = ["isource_ma", "isink_ma", "source_move_mv", "sink_move_mv"]
    figures = run(tmp_path, "drive", names, gm=DRIVE_GM, isource=10, isink=10)
    assert figures["isource_ma"] == figures["isink_ma"] == 150
    assert figures["source_move_mv"] == pytest.approx(25, abs=0.1)
    assert figures["sink_move_mv"] == pytest.approx(25, abs=0.1)


# quiescent, offset and untrimmed

def test_quiescent_reads_the_vdd_current(tmp_path):
    figures = run(tmp_path, "quiescent", ["iq_ma"], iq=3.9e-3, icross=2.2e-3, imon=0.5e-3)
    assert figures["iq_ma"] == pytest.approx(3.9, rel=0.01)


@pytest.mark.parametrize("vos, vout", [(5e-3, 1.65), (-16e-3, 1.65), (5e-3, 0.5)])
def test_offset_reads_the_signed_offset(tmp_path, vos, vout):
    """The bench's DC load is a pure current, so the follower's gain is gm*rout, here 5000.

    OUT then sits at (vout + vos)*5000/5001, which is 0.33 mV below the offset alone at 1.65 V.
    """
    gain = GM * 10e3
    expected = 1e3 * (vos * gain - vout) / (1 + gain)
    figures = run(tmp_path, "offset", ["vos_mv", "vos_abs_mv"], vout=vout, gm=GM, rout=10e3, vos=vos)
    assert figures["vos_mv"] == pytest.approx(expected, rel=0.02)
    assert figures["vos_abs_mv"] == pytest.approx(abs(expected), rel=0.02)


def test_untrimmed_leaves_out_the_imon_copy(tmp_path):
    figures = run(tmp_path, "untrimmed", ["icross_ma"], iq=3.9e-3, icross=2.2e-3, imon=0.5e-3)
    assert figures["icross_ma"] == pytest.approx(2.2, rel=0.01)


def test_untrimmed_reads_the_code(tmp_path):
    figures = run(tmp_path, "untrimmed", ["icross_ma"], icross=1e-3, icross_step=0.05e-3)
    assert figures["icross_ma"] == pytest.approx(1.0 + 16 * 0.05, rel=0.001)


# reach: the smaller margin of code 0 under 2 mA and code 31 over it, in code steps

REACH = ["low_ma", "high_ma", "step_ma", "low_steps", "high_steps", "reach_steps"]

# the deck's 100 Mohm shunt on the stand-in's VDDP (3.3 V), drive and OUT (1.65 V each), which the VDDP current
# carries, and on IMON (1.65 V), which Vimon feeds and so takes off the IMON current
SHUNT_MA = (3.3 + 3 * 1.65) / 1e8 * 1e3


@pytest.mark.parametrize("low, step, expected", [
    (1.0, 0.0667, 1.0 / 0.0667),
    (2 - 1.9 * 0.05, 0.05, 1.9),
    (2 + 1.9 * 0.05 - 31 * 0.05, 0.05, 1.9),
    (2 - 2.1 * 0.05, 0.05, 2.1),
])
def test_reach_takes_the_smaller_margin(tmp_path, low, step, expected):
    figures = run(tmp_path, "reach", REACH, icross=low * 1e-3, icross_step=step * 1e-3)
    assert figures["low_ma"] == pytest.approx(low + SHUNT_MA, abs=1e-6)
    assert figures["high_ma"] == pytest.approx(low + 31 * step + SHUNT_MA, abs=1e-6)
    margins = ((2 - low - SHUNT_MA) / step, (low + 31 * step + SHUNT_MA - 2) / step)
    assert min((2 - low) / step, (low + 31 * step - 2) / step) == pytest.approx(expected, rel=1e-9)
    assert figures["reach_steps"] == pytest.approx(min(margins), rel=1e-4)
    assert figures["reach_steps"] == pytest.approx(min(figures["low_steps"], figures["high_steps"]), rel=1e-9)


@pytest.mark.parametrize("low, step", [(2.5, -1.0 / 31), (-0.1, 0.07)])
def test_reach_of_an_inverted_or_negative_current_fails(tmp_path, low, step):
    figures = run(tmp_path, "reach", REACH, icross=low * 1e-3, icross_step=step * 1e-3)
    assert figures["reach_steps"] == -1


def test_reach_without_a_code_step_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "reach", REACH, icross=2e-3, icross_step=0)


# loop

def operating_current(iout, rin, isource, vout=1.65):
    """The stand-in's output current with the loop bench's constant switching-stage source of vout/20 - iout.

    Its DC gain is only gm times the load, so OUT sits below vout and the current is found by bisection of
    I = isource tanh(gm (vout - V) / isource) with V/20 + V/rin = I + vout/20 - iout.
    """
    def excess(voltage):
        into_load = voltage / LOAD_OHMS + voltage / rin - (vout / LOAD_OHMS - iout)
        return isource * math.tanh(GM * (vout - voltage) / isource) - into_load

    low, high = 0.0, 3.3
    for _ in range(100):
        middle = (low + high) / 2
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return low / LOAD_OHMS + low / rin - (vout / LOAD_OHMS - iout)


@pytest.mark.parametrize("iout, rin, isource", [(0, 1e12, 0.15), (0.1, 1e12, 0.15), (0, 20, 10)])
def test_loop_of_one_pole(tmp_path, iout, rin, isource):
    """gm into 20 ohm and 1 nF, about 79 MHz and 96 deg at zero current.

    Sourcing most of 100 mA of a 150 mA tanh limit leaves 1 - (I/0.15)^2 of the gm. A 20 ohm load at INN halves
    the resistance and makes the voltage injection alone read a loop gain of 11 against the true 5, so that case
    needs the probe's current run as well.
    """
    figures = run(tmp_path, "loop", ["ugf_mhz", "pm_deg", "f3db_mhz"], iout=iout, gm=GM, cout=COUT, rin=rin,
                  isource=isource)
    current = operating_current(iout, rin, isource)
    ohms = 1 / (1 / LOAD_OHMS + 1 / rin)
    expected = single_pole(GM * (1 - (current / isource) ** 2), ohms, LOAD_FARADS + COUT)
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.03)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=2)
    assert figures["f3db_mhz"] == pytest.approx(expected["f3db_mhz"], rel=0.03)


def test_operating_current_by_hand():
    """With gm 0.5 S and 20 ohm the loop gain is 10, so 100 mA asked for leaves 10/11 of it, near 90 mA."""
    current = operating_current(0.1, 1e12, 10)
    assert current == pytest.approx(0.1 * 10 / 11, rel=1e-3)


def test_loop_with_a_second_pole(tmp_path):
    """A 30 MHz pole brings the margin to 44.5 deg at 44 MHz."""
    figures = run(tmp_path, "loop", ["ugf_mhz", "pm_deg"], gm=GM, cout=COUT, fpole=30e6)
    expected = two_pole(GM, LOAD_FARADS + COUT, 30e6)
    assert figures["pm_deg"] == pytest.approx(expected["pm_deg"], abs=2)
    assert figures["ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=0.03)


# garbled stand-ins

@pytest.mark.parametrize("pins", ["IMON", "DUTY IMON SPARE"])
def test_wrong_pin_count_raises(tmp_path, pins):
    text = stand_in()
    assert " DUTY IMON\n" in text
    with pytest.raises(spice.SpiceError):
        run(tmp_path, "offset", ["vos_mv"], text=text.replace(" DUTY IMON\n", f" {pins}\n", 1))
    assert 'parameters for subcircuit type "linamp"' in (tmp_path / "offset/run.log").read_text()


# settle

def second_order(gm, farads, second):
    """Damping and natural frequency of gm into 20 ohm and farads behind a pole at second hertz, as a follower."""
    first = 2 * math.pi / (2 * math.pi * LOAD_OHMS * farads)
    other = 2 * math.pi * second
    gain = gm * LOAD_OHMS
    natural = math.sqrt((1 + gain) * first * other)
    return (first + other) / (2 * natural), natural


@pytest.mark.parametrize("second", [7.96e6, 28.1e6])
def test_settle_reads_the_overshoot_ratio(tmp_path, second):
    """With a loop gain of 100 the two poles give damping near 0.10 (ratio 0.53) and 0.12 (ratio 0.47).

    A second-order step overshoots by exp(-pi z / sqrt(1 - z^2)), and each overshoot is that power of the last.
    The bench's 1 ns edge takes sin(x)/x off the overshoot, with x half the edge in radians of the ring, and the
    overshoot is read in steps of INP, of which OUT moves 100/101.
    """
    figures = run(tmp_path, "settle", ["ratio", "overshoot_pct", "settle_ns"], gm=5, cout=COUT, fpole=second,
                  isource=10, isink=10)
    damping, natural = second_order(5, LOAD_FARADS + COUT, second)
    decay = math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    edge = natural * math.sqrt(1 - damping**2) * 1e-9 / 2
    assert figures["overshoot_pct"] == pytest.approx(100 * decay * math.sin(edge) / edge * 100 / 101, abs=1)
    assert figures["ratio"] == pytest.approx(decay**2, abs=0.03)


def test_settle_limit_lies_between_the_two_cases():
    ratios = [math.exp(-2 * math.pi * z / math.sqrt(1 - z**2))
              for z, _ in (second_order(5, LOAD_FARADS + COUT, second) for second in (7.96e6, 28.1e6))]
    assert ratios[0] > 0.5 > ratios[1]


def test_settle_of_one_pole(tmp_path):
    """gm 0.5 S into 20 ohm and 1 nF settles as one pole of tau = 1 / (11 x 2 pi x 7.96 MHz), 1.82 ns.

    It reaches 1 % after 4.6 tau, 8.4 ns, from the middle of the 1 ns edge, without overshoot.
    """
    figures = run(tmp_path, "settle", ["ratio", "overshoot_pct", "settle_ns"], gm=GM, cout=COUT, isource=10,
                  isink=10)
    tau = LOAD_OHMS * (LOAD_FARADS + COUT) / (1 + GM * LOAD_OHMS)
    assert figures["ratio"] == 0
    assert figures["overshoot_pct"] == 0
    assert figures["settle_ns"] == pytest.approx(1e9 * tau * math.log(100) + 0.5, abs=1)


@pytest.mark.parametrize("second", [258e3, 199e3])
def test_settle_counts_overshoots_from_five_percent(tmp_path, second):
    """At a loop gain of 100 a slow second pole gives damping near 0.29 and 0.32.

    The step's extremes alternate as d, -d^2, d^3 with d = exp(-pi z / sqrt(1 - z^2)), so the second overshoot
    is d^3 of INP's step times 100/101, near 6.0 % and 4.0 %. The first reads a ratio of d^2 and the second,
    under the bench's 5 % threshold, reads 0.
    """
    figures = run(tmp_path, "settle", ["ratio", "overshoot_pct", "settle_ns"], gm=5, cout=COUT, fpole=second,
                  isource=10, isink=10)
    damping, _ = second_order(5, LOAD_FARADS + COUT, second)
    decay = math.exp(-math.pi * damping / math.sqrt(1 - damping**2))
    assert figures["overshoot_pct"] == pytest.approx(100 * decay * 100 / 101, abs=1)
    if decay**3 * 100 / 101 > 0.05:
        assert figures["ratio"] == pytest.approx(decay**2, abs=0.02)
    else:
        assert figures["ratio"] == 0
