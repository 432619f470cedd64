"""The working state of a linamp operating point."""
import re

# the smaller output current lies between half of 100 times the DAC's reference and 100 times XOVER's clip of
# 40 uA, and OUT within 65 mV of INP (row 3's 50 mV and row 6's 15 mV)
CLIP_MA = 4.0
OUT_MV = 65.0
FALLBACK = re.compile(r"transient op started", re.IGNORECASE)


class StateError(Exception):
    pass


def reference_ma(code):
    """100 times the DAC's reference, 10 uA + code x 10/15 uA, in mA."""
    return 100 * (10 + code * 10 / 15) / 1000


def check(through_ma, out_v, inp_v, code):
    """Raises StateError unless the operating point is the working state of the code."""
    least = reference_ma(code) / 2
    if not least <= through_ma < CLIP_MA:
        raise StateError(f"the operating point's through-current of {through_ma:.4g} mA is outside {least:.4g} to "
                         f"{CLIP_MA:g} mA, so it is not the working state at code {code}")
    if abs(out_v - inp_v) * 1000 > OUT_MV:
        raise StateError(f"OUT sits {1000 * (out_v - inp_v):.1f} mV from INP at the operating point, more than "
                         f"{OUT_MV:g} mV, so it is not the working state")


def fell_back(log):
    """True when an ngspice log shows the transient fallback, which is no DC solution."""
    return bool(FALLBACK.search(log))
