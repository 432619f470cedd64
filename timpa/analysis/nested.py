import math
from dataclasses import dataclass, fields

from numpy.polynomial import Polynomial

from timpa.analysis import response
from timpa.analysis.response import SCALE


class AnalysisError(ValueError):
    def __init__(self, parameter, message):
        super().__init__(f"{parameter}: {message}")
        self.parameter = parameter


@dataclass(frozen=True)
class Loop:
    """Small-signal values of the nested Miller loop, in S, F, ohm and Hz.

    E is the error amplifier's output, PG and NG the power gates, OUT the output. Each driver is a
    transconductance from E into its gate (current gain included), and each stack a transconductance from its
    gate into OUT. The minor loop senses w_p of the PMOS current and w_n of the NMOS current, filters it by one
    pole at minor_hz, and feeds a_p of it into PG and a_n of it out of NG (sense ratio, XOVER gain and driver
    current gain together), so that it moves both currents against the sensed one.
    """
    gm_ea: float
    g_e: float
    c_e: float
    gd_p: float
    g_pg: float
    c_pg: float
    gd_n: float
    g_ng: float
    c_ng: float
    gm_p: float
    go_p: float
    gm_n: float
    go_n: float
    c_out: float
    cm1: float
    cm2p: float
    cm2n: float
    r_load: float = 20.0
    c_load: float = 50e-12
    a_p: float = 0.0
    a_n: float = 0.0
    w_p: float = 0.0
    w_n: float = 0.0
    minor_hz: float = math.inf

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise AnalysisError(item.name, f"must be a number, not {value!r}")
            if value < 0:
                raise AnalysisError(item.name, f"must not be negative, not {value:g}")
        for name in ("gm_ea", "g_e", "gd_p", "g_pg", "gd_n", "g_ng", "gm_p", "gm_n", "cm1", "r_load", "c_load",
                     "minor_hz"):
            if getattr(self, name) == 0:
                raise AnalysisError(name, "must be above zero")
        for name in ("w_p", "w_n"):
            if getattr(self, name) > 1:
                raise AnalysisError(name, f"is a share of a current, at most 1, not {getattr(self, name):g}")
        if self.w_p + self.w_n > 1:
            raise AnalysisError("w_p", f"w_p + w_n is {self.w_p + self.w_n:g}, more than 1")
        for name in ("g_e", "gd_p", "g_pg", "gd_n", "g_ng", "gm_p", "gm_n", "gm_ea"):
            if math.isinf(getattr(self, name)):
                raise AnalysisError(name, "must be finite")

    @property
    def minor(self):
        return self.w_p * self.a_p + self.w_n * self.a_n > 0


def polynomials(loop):
    """The loop's open-loop gain vout / (vinp - vinn) as numerator and denominator polynomials in p.

    The gates are solved first with E and OUT as sources, then OUT with E as a source, then E. The denominator is
    the determinant of the network with the loop open, so its roots are the open-loop poles.
    """
    s = Polynomial([0, SCALE])
    one = Polynomial([1])
    ye = loop.g_e + s * (loop.c_e + loop.cm1)
    yp = loop.g_pg + s * (loop.c_pg + loop.cm2p)
    yn = loop.g_ng + s * (loop.c_ng + loop.cm2n)
    yo = 1 / loop.r_load + loop.go_p + loop.go_n + s * (loop.c_load + loop.c_out + loop.cm1 + loop.cm2p + loop.cm2n)
    filtered = one + s / (2 * math.pi * loop.minor_hz) if loop.minor and math.isfinite(loop.minor_hz) else one

    # gates, from E and OUT
    sensed_p = loop.w_p * loop.gm_p
    sensed_n = loop.w_n * loop.gm_n
    sensed_out = loop.w_n * loop.go_n - loop.w_p * loop.go_p
    gates = filtered * yp * yn + sensed_p * loop.a_p * yn + sensed_n * loop.a_n * yp
    pg_e = loop.gd_p * filtered * yn + sensed_n * (loop.gd_p * loop.a_n + loop.a_p * loop.gd_n)
    pg_out = (s * loop.cm2p * filtered * yn + sensed_n * s * (loop.a_n * loop.cm2p + loop.a_p * loop.cm2n)
              + loop.a_p * sensed_out * yn)
    ng_e = loop.gd_n * filtered * yp + sensed_p * (loop.a_p * loop.gd_n + loop.a_n * loop.gd_p)
    ng_out = (s * loop.cm2n * filtered * yp + sensed_p * s * (loop.a_p * loop.cm2n + loop.a_n * loop.cm2p)
              - loop.a_n * sensed_out * yp)

    # OUT, from E
    into_out_p = s * loop.cm2p - loop.gm_p
    into_out_n = s * loop.cm2n - loop.gm_n
    out_self = yo * gates - into_out_p * pg_out - into_out_n * ng_out
    out_e = into_out_p * pg_e + into_out_n * ng_e + s * loop.cm1 * gates

    # E, from the input
    determinant = ye * out_self - s * loop.cm1 * out_e
    return -loop.gm_ea * out_e, determinant


def minor_polynomials(loop):
    """The minor loop's gain as numerator and denominator polynomials in p, with E and OUT held still."""
    s = Polynomial([0, SCALE])
    yp = loop.g_pg + s * (loop.c_pg + loop.cm2p)
    yn = loop.g_ng + s * (loop.c_ng + loop.cm2n)
    filtered = Polynomial([1]) + (s / (2 * math.pi * loop.minor_hz) if math.isfinite(loop.minor_hz) else 0)
    numerator = loop.w_p * loop.a_p * loop.gm_p * yn + loop.w_n * loop.a_n * loop.gm_n * yp
    return numerator, filtered * yp * yn


def minor_gain_closed(loop):
    """The minor loop's gain at DC with OUT held by the major loop and E free.

    Holding OUT holds the difference of the two output currents, so E moves both gates until the currents change
    alike, and the sensed current changes by the same amount whichever side it is taken from:
    T = k_P k_N (a_P g_dN + a_N g_dP) / (k_P g_dP + k_N g_dN), with k = g_m / g at each gate.
    """
    k_p = loop.gm_p / loop.g_pg
    k_n = loop.gm_n / loop.g_ng
    return k_p * k_n * (loop.a_p * loop.gd_n + loop.a_n * loop.gd_p) / (k_p * loop.gd_p + k_n * loop.gd_n)


def evaluate(numerator, denominator):
    def function(frequency):
        p = 2j * math.pi * frequency / SCALE
        return numerator(p) / denominator(p)
    return function


def analyse(loop):
    """Unity-gain frequency, phase margin, poles, follower bandwidth and minor-loop figures of a loop."""
    numerator, denominator = polynomials(loop)
    gain = evaluate(numerator, denominator)
    closed = evaluate(numerator, denominator + numerator)
    figures = response.loop_figures(gain)
    figures.update(response.follower_figures(closed))
    poles = response.poles_hz(denominator)
    figures["poles_hz"] = poles
    figures["closed_poles_hz"] = response.poles_hz(denominator + numerator)
    figures["driver_p_hz"] = loop.g_pg / (2 * math.pi * (loop.c_pg + loop.cm2p))
    figures["driver_n_hz"] = loop.g_ng / (2 * math.pi * (loop.c_ng + loop.cm2n))
    figures["ugf_estimate_hz"] = loop.gm_ea / (2 * math.pi * loop.cm1)
    figures.update(minor_figures(loop))
    return figures


def minor_figures(loop):
    if not loop.minor:
        return {"minor_gain": 0.0, "minor_ugf_hz": math.nan, "minor_pm_deg": math.nan}
    numerator, denominator = minor_polynomials(loop)
    gain = evaluate(numerator, denominator)
    start = abs(gain(response.LOWEST_HZ))
    if start <= 1:
        return {"minor_gain": start, "minor_ugf_hz": math.nan, "minor_pm_deg": math.nan}
    figures = response.loop_figures(gain)
    return {"minor_gain": figures["gain_dc"], "minor_ugf_hz": figures["ugf_hz"], "minor_pm_deg": figures["pm_deg"]}

