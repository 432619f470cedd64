import math

import numpy as np

# polynomials are kept in p = s / SCALE, so that picofarads and siemens meet at similar magnitudes
SCALE = 2 * math.pi * 1e6
LOWEST_HZ = 1.0
HIGHEST_HZ = 1e12
PER_DECADE = 40
HALVINGS = 50
POLISH = 4


class ResponseError(Exception):
    pass


def grid():
    decades = math.log10(HIGHEST_HZ / LOWEST_HZ)
    return np.logspace(math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ), int(decades * PER_DECADE) + 1)


def falls_through(magnitude, level):
    """The first frequency at which magnitude(f) falls through level, on the grid and then by halving."""
    frequencies = grid()
    values = np.array([magnitude(f) for f in frequencies])
    if not np.all(np.isfinite(values)):
        raise ResponseError("the response is not finite on the grid")
    if values[0] <= level:
        raise ResponseError(f"the response starts at {values[0]:.4g}, not above {level:.4g}")
    below = np.nonzero(values <= level)[0]
    if not len(below):
        raise ResponseError(f"the response stays above {level:.4g} up to {HIGHEST_HZ:.0e} Hz")
    low, high = math.log(frequencies[below[0] - 1]), math.log(frequencies[below[0]])
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if magnitude(math.exp(middle)) > level:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def phase_deg(function, frequency):
    """The phase of function at frequency, unwrapped along the grid from its lowest frequency."""
    points = [f for f in grid() if f < frequency] + [frequency]
    angles = np.unwrap([np.angle(function(f)) for f in points])
    return math.degrees(angles[-1])


def loop_figures(gain):
    """Unity-gain frequency and phase margin at the first 0 dB crossing of a loop gain gain(f)."""
    start = gain(LOWEST_HZ)
    if start.real <= 0:
        raise ResponseError(f"the loop gain at {LOWEST_HZ:g} Hz is {start:.4g}, so the feedback is not negative")
    unity = falls_through(lambda f: abs(gain(f)), 1.0)
    return {"ugf_hz": unity, "pm_deg": 180 + phase_deg(gain, unity), "gain_dc": abs(start)}


def follower_figures(closed):
    """-3 dB bandwidth of a closed-loop response closed(f) against its value at the lowest frequency, and its peaking."""
    start = abs(closed(LOWEST_HZ))
    bandwidth = falls_through(lambda f: abs(closed(f)), start / math.sqrt(2))
    band = [f for f in grid() if f < bandwidth]
    peak = max(abs(closed(f)) for f in band) / start
    return {"f3db_hz": bandwidth, "peaking_db": 20 * math.log10(peak)}


def poles_hz(polynomial):
    """Roots of a polynomial in p as complex frequencies in Hz (s / 2 pi), slowest first."""
    roots = polynomial.roots()
    slope = polynomial.deriv()
    # numpy's roots lose digits when they spread over decades, so each is polished by Newton steps
    for _ in range(POLISH):
        roots = roots - polynomial(roots) / slope(roots)
    return sorted(roots * SCALE / (2 * math.pi), key=abs)
