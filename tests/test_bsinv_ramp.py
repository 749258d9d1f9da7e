"""Supply ramp study tests"""

import numpy
import pytest

from study import bsinv, bsinv_ramp
from study.bsinv import BenchError, Reading
from study.bsinv_ramp import Limits, Point

LIMITS = Limits(margin_mv=0.0, forward_pa=1000.0)
PLACES = (("tt", 25), ("ss", -40))


def point(place, duration, margin_mv, forward_pa=1.0, phase="down"):
    ramps = (1e-3, duration) if phase == "down" else (duration, duration)
    return Point(place[0], place[1], ramps, 1e-3, phase, Reading(margin_mv * 1e-3, f"{place} at {duration:g} s"),
                 Reading(forward_pa * 1e-12, "forward"))


def sweep(margins, phase="down"):
    """Points from a table of margins in mV, one row for each ramp and one column for each place"""
    return [point(place, duration, margin, phase=phase)
            for duration, row in margins.items() for place, margin in zip(PLACES, row)]


def test_fastest_ramp_that_holds_with_every_longer_one():
    print("checking the choice of the fastest ramp")
    points = sweep({1e-3: (50.0, -70.0), 10e-3: (60.0, 7.7), 30e-3: (70.0, 0.7)})
    assert bsinv_ramp.fastest(points, LIMITS, "down") == 10e-3


def test_fastest_ramp_reads_the_right_phase():
    points = sweep({1e-3: (50.0, -70.0), 10e-3: (60.0, 7.7)}) + sweep({1e-3: (30.0, 30.0), 10e-3: (40.0, 40.0)}, "up")
    assert bsinv_ramp.fastest(points, LIMITS, "up") == 1e-3
    assert bsinv_ramp.fastest(points, LIMITS, "down") == 10e-3


def test_a_margin_just_below_zero_fails_its_ramp():
    points = sweep({1e-3: (50.0, -0.001), 10e-3: (60.0, 0.0)})
    assert bsinv_ramp.fastest(points, LIMITS, "down") == 10e-3


def test_a_miss_at_either_place_fails_the_ramp():
    # The same two margins in both orders of the places
    for row in ((-0.5, 20.0), (20.0, -0.5)):
        points = sweep({1e-3: row, 10e-3: (20.0, 20.0)})
        assert bsinv_ramp.fastest(points, LIMITS, "down") == 10e-3


def test_a_longer_ramp_that_misses_rules_out_the_shorter_ones():
    points = sweep({1e-3: (50.0, 5.0), 10e-3: (60.0, -1.0), 30e-3: (70.0, 3.0)})
    assert bsinv_ramp.fastest(points, LIMITS, "down") == 30e-3


def test_forward_current_just_past_its_limit_fails_the_ramp():
    points = sweep({1e-3: (50.0, 50.0), 10e-3: (60.0, 60.0)})
    points[0].forward = Reading(1000.01e-12, "forward")
    assert bsinv_ramp.fastest(points, LIMITS, "down") == 10e-3
    points[0].forward = Reading(1000e-12, "forward")
    assert bsinv_ramp.fastest(points, LIMITS, "down") == 1e-3


def test_no_ramp_that_holds_fails():
    with pytest.raises(BenchError, match="no down ramp up to 10 ms holds"):
        bsinv_ramp.fastest(sweep({1e-3: (50.0, -5.0), 10e-3: (60.0, -1.0)}), LIMITS, "down")


def test_a_ramp_missing_at_a_place_fails():
    points = sweep({1e-3: (50.0, 5.0), 10e-3: (60.0, 6.0)})[:-1]
    with pytest.raises(BenchError, match="10 ms was not run at every corner"):
        bsinv_ramp.fastest(points, LIMITS, "down")


def test_no_run_of_a_phase_fails():
    with pytest.raises(BenchError, match="no up ramp was run"):
        bsinv_ramp.fastest(sweep({1e-3: (50.0, 5.0)}), LIMITS, "up")


def test_phases_split_at_the_end_of_the_hold():
    print("checking the split of a ramp run into its phases")
    run = bsinv.Run("ramp_a_low", "ramp", ramps=(1e-3, 10e-3), hold=2e-3)
    times = numpy.array([0.0, 1e-3, 2.999e-3, 3e-3, 8e-3, 13.1e-3])
    waves = {"time": times, "v(a)": times * 10}
    assert list(bsinv_ramp.phase_of(waves, run, "up")["time"]) == [0.0, 1e-3, 2.999e-3]
    assert list(bsinv_ramp.phase_of(waves, run, "down")["v(a)"]) == pytest.approx([0.03, 0.08, 0.131])


def test_a_run_without_a_phase_fails():
    run = bsinv.Run("ramp_a_low", "ramp", ramps=(1e-3, 10e-3), hold=2e-3)
    waves = {"time": numpy.array([0.0, 1e-3])}
    with pytest.raises(BenchError, match="no point of its down ramp"):
        bsinv_ramp.phase_of(waves, run, "down")


def test_ramp_moments_refuse_no_ramp():
    assert bsinv.ramp_moments((1e-3, 10e-3), 2e-3) == pytest.approx((0, 1e-3, 3e-3, 13e-3, 13.1e-3))
    for ramps, hold in (((0.0, 10e-3), 1e-3), ((1e-3, -1e-3), 1e-3), ((1e-3, 1e-3), -1e-6)):
        with pytest.raises(BenchError, match="is no ramp"):
            bsinv.ramp_moments(ramps, hold)


def test_bench_ramps_no_faster_than_the_study_allows(monkeypatch):
    monkeypatch.setattr(bsinv, "RAMP_UP_S", 1e-3)
    monkeypatch.setattr(bsinv, "RAMP_DOWN_S", 10e-3)
    bsinv_ramp.check_bench({"up": 1e-3, "down": 10e-3})
    with pytest.raises(BenchError, match="ramps down in 10 ms, faster than the 15 ms"):
        bsinv_ramp.check_bench({"up": 1e-3, "down": 15e-3})
    with pytest.raises(BenchError, match="ramps up in 1 ms, faster than the 3 ms"):
        bsinv_ramp.check_bench({"up": 3e-3, "down": 10e-3})


def test_limits_come_from_the_locked_rows():
    found = bsinv_ramp.limits()
    assert (found.margin_mv, found.forward_pa) == (0.0, 1000.0)


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        bsinv_ramp.limits(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname = ")
    with pytest.raises(BenchError, match="cannot read"):
        bsinv_ramp.limits(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[spec]]\nname = "bsinv_junction"\nmin = 0\n')
    with pytest.raises(BenchError, match="gives no min of bsinv_junction and max of bsinv_ramp_forward"):
        bsinv_ramp.limits(partial)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_and_greatest_forward_current(order):
    points = [point(("tt", 25), 10e-3, 5.0, forward_pa=2.0), point(("ss", -40), 10e-3, 3.0, forward_pa=7.0)][::order]
    assert bsinv_ramp.least_margin(points).corner == "ss"
    assert bsinv_ramp.greatest_forward(points).corner == "ss"


def test_least_and_greatest_of_nothing_fail():
    with pytest.raises(BenchError, match="nothing to take the least of"):
        bsinv_ramp.least_margin([])
    with pytest.raises(BenchError, match="nothing to take the greatest of"):
        bsinv_ramp.greatest_forward([])
