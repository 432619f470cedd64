import pytest

from timpa import working


def test_the_reference_is_100_times_the_dac():
    assert working.reference_ma(0) == pytest.approx(1.0)
    assert working.reference_ma(16) == pytest.approx(2.0667, rel=1e-4)
    assert working.reference_ma(31) == pytest.approx(3.0667, rel=1e-4)


@pytest.mark.parametrize("through_ma", [1.034, 3.999])
def test_a_current_inside_the_window_is_the_working_state(through_ma):
    working.check(through_ma, 1.65, 1.65, 16)


@pytest.mark.parametrize("through_ma", [1.032, 4.0, 48.0, -0.9])
def test_a_current_just_outside_the_window_is_not(through_ma):
    with pytest.raises(working.StateError, match="not the working state"):
        working.check(through_ma, 1.65, 1.65, 16)


@pytest.mark.parametrize("out_v", [1.65 + 0.0649, 1.65 - 0.0649])
def test_out_just_inside_65_mv_either_way_is_the_working_state(out_v):
    working.check(2.0, out_v, 1.65, 16)


@pytest.mark.parametrize("out_v", [1.65 + 0.0651, 1.65 - 0.0651])
def test_out_just_past_65_mv_either_way_is_not(out_v):
    with pytest.raises(working.StateError, match="OUT sits"):
        working.check(2.0, out_v, 1.65, 16)


def test_the_transient_fallback_is_seen_in_a_log():
    assert working.fell_back("Note: Transient op started\nNote: Transient op finished successfully\n")
    assert not working.fell_back("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
