import math
from dataclasses import dataclass


@dataclass(frozen=True)
class Reference:
    """The stated values of the reference design's two-stage Miller loop (its Section 4.3), in SI units."""
    gm_err: float = 533e-6
    r_err: float = 1e6
    cc: float = 0.5e-12
    drivers: int = 2
    gmp_max: float = 2.0
    gmp_min: float = 0.2
    r_load: float = 4.0
    alpha: float = 0.5
    gm_driver: float = 5.6e-3
    current_gain: float = 3.0
    cgs: float = 20e-12
    attenuation: float = 0.01
    r_driver: float = 5e3
    crossover_loop_gain: float = 10.0
    tracking_loop_gain: float = 100.0


def gbw_hz(ref):
    # node E carries one Cc for each driver
    return ref.gm_err / (ref.drivers * ref.cc) * ref.gmp_max * ref.r_load * ref.alpha / (2 * math.pi)


def second_pole_hz(ref):
    return ref.gm_driver * ref.current_gain / ref.cgs / (2 * math.pi)


def zero_resistor_ohm(ref, zero_hz=None):
    """Rz that puts the left half-plane zero at zero_hz, by default on the second pole."""
    zero_hz = second_pole_hz(ref) if zero_hz is None else zero_hz
    return 1 / (ref.gm_driver * ref.current_gain) + 1 / (2 * math.pi * zero_hz * ref.cc)


def minor_loop_gain(ref):
    return ref.attenuation * ref.current_gain * ref.r_driver * ref.gmp_min


def rf_min_ohm(ref):
    return ref.crossover_loop_gain / ref.gmp_min


def av_min(ref, exact=False):
    """Least voltage gain to the power gate for the tracking loop gain at crossover.

    The text drops the 1 in 1 + Gmp_min R_F, since R_F Gmp_min is above 10. exact keeps it.
    """
    rf = rf_min_ohm(ref)
    if exact:
        return ref.tracking_loop_gain * (1 + ref.gmp_min * rf) / (ref.r_load * ref.gmp_min)
    return ref.tracking_loop_gain * rf / ref.r_load


def major_loop_gain(ref):
    """The major loop's gain at crossover, with the minor loop closed, as the text writes it."""
    return ref.gm_err * ref.r_err * ref.gm_driver / ref.attenuation * ref.r_load * ref.alpha


def major_loop_gain_finite(ref):
    """The same without taking the minor loop's gain as infinite."""
    minor = minor_loop_gain(ref)
    forward = ref.gm_driver * ref.current_gain * ref.r_driver * ref.gmp_min
    return ref.gm_err * ref.r_err * forward / (1 + minor) * ref.r_load * ref.alpha


def figures(ref=Reference()):
    return {
        "gbw_mhz": gbw_hz(ref) / 1e6,
        "second_pole_mhz": second_pole_hz(ref) / 1e6,
        "rz_kohm": zero_resistor_ohm(ref) / 1e3,
        "minor_loop_gain": minor_loop_gain(ref),
        "rf_min_ohm": rf_min_ohm(ref),
        "av_min": av_min(ref),
        "av_min_exact": av_min(ref, exact=True),
        "major_loop_gain": major_loop_gain(ref),
        "major_loop_gain_finite": major_loop_gain_finite(ref),
    }


if __name__ == "__main__":
    for name, value in figures().items():
        print(f"{name} = {value:.4g}")
