import pytest

from timpa.cell import ParameterError
from timpa.primitives.finger import Bus, bus_most_ma


def test_bus_strips_by_hand():
    period = 2 * 880
    # 60 mA at 2 mA/um is one 30 um strip; a hair more is two, joined by bars that carry half
    assert (Bus(60, period).count, Bus(60, period).strip) == (1, 30_000)
    assert (Bus(60.01, period).count, Bus(60.01, period).strip, Bus(60.01, period).bar) == (2, 15_005, 15_005)
    # a bar may be 30 um less the period, so two strips end at 4 x 28.24 mA and three at 6 x 28.24 mA
    assert (Bus(112.96, period).count, Bus(113, period).count) == (2, 3)
    assert bus_most_ma(period) == pytest.approx(169.44)
    Bus(169.44, period)
    with pytest.raises(ParameterError, match="Slt.c"):
        Bus(169.45, period)
