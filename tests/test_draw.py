import pytest

from timpa.primitives.draw import metal_space, spread, spread_within, width_for


@pytest.mark.parametrize("layer, width, space", [
    ("Metal1", 300, 180), ("Metal1", 305, 220), ("Metal1", 10_000, 220), ("Metal1", 10_005, 600),
    ("Metal2", 390, 210), ("Metal2", 395, 240), ("Metal2", 10_000, 240), ("Metal2", 10_005, 600),
    ("Metal5", 395, 240), ("TopMetal1", 1_640, 1_640), ("TopMetal1", 10_005, 1_640),
])
def test_wide_line_space(layer, width, space):
    assert metal_space(layer, width) == space


def test_cuts_fill_at_no_less_than_the_pitch():
    assert spread(70, 300 - 70, 160, 340) == [70]
    assert spread(70, 640 - 70, 160, 340) == [70, 410]
    assert spread(70, 635 - 70, 160, 340) == [235]
    assert spread(70, 200, 160, 340) == []
    starts = spread(0, 10_000, 190, 410)
    assert min(b - a for a, b in zip(starts, starts[1:])) >= 410
    assert starts[0] >= 0 and starts[-1] + 190 <= 10_000


def test_line_width_for_a_current():
    # 1 mA at 2 mA/um is 0.5 um; a hair more rounds up to the next grid step
    assert width_for(1.0, "Metal2", 200) == 500
    assert width_for(1.001, "Metal2", 200) == 505
    assert width_for(0.0, "Metal2", 200) == 200


@pytest.mark.parametrize("length", [500, 1_660, 1_665, 3_160, 1_424_000])
def test_cuts_at_most_a_pitch_apart_reach_both_ends(length):
    starts = spread_within(0, length, 160, 1_500, 340)
    steps = [b - a for a, b in zip(starts, starts[1:])]
    assert starts[0] == 0 and starts[-1] == length - 160
    assert 340 <= min(steps) and max(steps) <= 1_500


def test_cuts_too_close_for_two_fall_back_to_the_least_pitch():
    assert spread_within(0, 499, 160, 1_500, 340) == spread(0, 499, 160, 340) == [165]
    assert spread_within(0, 100, 160, 1_500, 340) == []
