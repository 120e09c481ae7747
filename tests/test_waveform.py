import math
from pathlib import Path

import numpy as np
import pytest

from emendduty import waveform

CASES = Path(__file__).parent / "cases"
VDD = 1.2
EDGE = 40e-12


def trapezoid(rises, falls, vdd=VDD, edge=EDGE):
    """Corner points of a wave with linear edges that start at rises and falls, low before the first rise."""
    times = np.concatenate([[0.0], rises, np.add(rises, edge), falls, np.add(falls, edge)])
    levels = np.concatenate([[0.0], np.zeros(len(rises)), np.full(len(rises), vdd),
                             np.full(len(falls), vdd), np.zeros(len(falls))])
    order = np.argsort(times, kind="stable")
    return times[order], levels[order]


def uneven_grid(end, shortest=1e-12, longest=15e-12, seed=7):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(2 * end / (shortest + longest)) + 100)
    grid = np.cumsum(np.concatenate([[0.0], steps]))
    return grid[grid <= end]


def square(period, duty, cycles, start=100e-12):
    rises = start + period * np.arange(cycles)
    return rises, rises + duty * period


def edges_of(rises, falls, grid, direction):
    t, v = trapezoid(rises, falls)
    return waveform.crossings(grid, np.interp(grid, t, v), VDD / 2, direction)


# duty

def test_known_duty_is_recovered():
    period = 1 / 0.8e9
    rises, falls = square(period, 0.30, 40)
    grid = uneven_grid(rises[-1] + period)
    rise, fall = edges_of(rises, falls, grid, 1), edges_of(rises, falls, grid, -1)

    duty = waveform.cycle_duty(rise, fall)
    assert duty.size == 39
    assert np.all(np.abs(duty - 30) < 0.1)


def test_swapped_edges_give_the_complement():
    period = 1 / 0.8e9
    rises, falls = square(period, 0.30, 40)
    grid = uneven_grid(rises[-1] + period)
    rise, fall = edges_of(rises, falls, grid, 1), edges_of(rises, falls, grid, -1)

    assert np.all(np.abs(waveform.cycle_duty(fall, rise) - 70) < 0.1)


def test_cycle_without_fall_is_nan():
    duty = waveform.cycle_duty([0.0, 1.0, 2.0, 3.0], [0.4, 2.5])
    assert duty[0] == pytest.approx(40)
    assert math.isnan(duty[1])
    assert duty[2] == pytest.approx(50)


# crossings

def test_crossing_is_interpolated():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 1.0, 1.2])
    assert waveform.crossings(t, v, 0.6, 1) == pytest.approx([2.0])
    assert waveform.crossings(t, v, 0.6, -1).size == 0


def test_band_ignores_noise_at_the_level():
    t = np.arange(8.0)
    v = np.array([0.0, 0.61, 0.59, 0.61, 0.59, 0.61, 1.2, 1.2])
    assert waveform.crossings(t, v, 0.6, 1).size == 3
    assert waveform.crossings(t, v, 0.6, 1, band=0.05) == pytest.approx([4.5])


def test_repeated_time_point():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    v = np.array([0.0, 0.5, 0.7, 1.2])
    assert waveform.crossings(t, v, 0.6, 1) == pytest.approx([1.0])


# delays

def test_lagging_output_gives_positive_delay():
    period = 1 / 1.6e9
    rises, falls = square(period, 0.25, 20)
    grid = uneven_grid(rises[-1] + period)
    in_rise = edges_of(rises, falls, grid, 1)
    out_rise = edges_of(rises + 20e-12, rises + 20e-12 + period / 2, grid, 1)

    delays = waveform.rising_delays(in_rise, out_rise)
    assert delays == pytest.approx(np.full(20, 20e-12), abs=1e-15)


def test_edge_delta_is_a_magnitude():
    low = np.full(16, 50e-12)
    assert waveform.edge_delta(low, low + 8e-12) == pytest.approx(8e-12)
    assert waveform.edge_delta(low, low - 8e-12) == pytest.approx(8e-12)


# worst

@pytest.mark.parametrize("values, expected", [([49.0, 52.0, 50.5], 52.0), ([52.0, 49.0, 50.5], 52.0),
                                              ([47.0, 51.0, 50.2], 47.0), ([50.2, 51.0, 47.0], 47.0)])
def test_worst_is_farthest_from_target(values, expected):
    assert waveform.worst(values, 50.0) == expected


# segments

def test_segments_follow_duty_and_period():
    period = 1 / 1.6e9
    durations = [period] * 60 + [period] * 40 + [1.05 * period] * 40
    duties = [0.25] * 60 + [0.75] * 40 + [0.75] * 40
    rises = 100e-12 + np.concatenate([[0.0], np.cumsum(durations)])
    falls = rises[:-1] + np.multiply(duties, durations)
    grid = uneven_grid(rises[-1] + period)
    rise, fall = edges_of(rises, falls, grid, 1), edges_of(rises, falls, grid, -1)

    assert waveform.segments(rise, fall) == [(0, 59), (60, 99), (100, 139)]


# lock

def locking_output(in_rise, period, locked_from, duty_before, doubled=False):
    """Output rising 30 ps after each input rise, at duty_before until cycle locked_from, then at 50%.

    With doubled the output runs at twice the input frequency and 50% duty until locked_from, as on a harmonic.
    """
    rises = in_rise + 30e-12
    highs = np.where(np.arange(rises.size) < locked_from, duty_before, 0.5) * period
    if doubled:
        highs = np.where(np.arange(rises.size) < locked_from, 0.25 * period, highs)
        rises = np.sort(np.concatenate([rises, rises[:locked_from] + period / 2]))
        highs = np.concatenate([np.full(2 * locked_from, 0.25 * period), highs[locked_from:]])
    return rises, rises + highs


@pytest.mark.parametrize("doubled", [False, True])
def test_lock_cycle_of_a_settling_output(doubled):
    period = 1 / 1.6e9
    in_rise = period * np.arange(120)
    out_rise, out_fall = locking_output(in_rise, period, 57, 0.45, doubled)
    out_duty = waveform.cycle_duty(out_rise, out_fall)
    if doubled:
        assert np.all(np.abs(out_duty - 50) < 1e-6)

    assert waveform.lock_cycle(in_rise, out_rise, out_duty, 10, 110) == 47
    assert waveform.lock_cycle(in_rise, out_rise, out_duty, 70, 110) == 0


def test_lock_cycle_of_an_output_that_never_settles():
    period = 1 / 1.6e9
    in_rise = period * np.arange(120)
    out_rise, out_fall = locking_output(in_rise, period, 200, 0.47)
    out_duty = waveform.cycle_duty(out_rise, out_fall)

    assert waveform.lock_cycle(in_rise, out_rise, out_duty, 10, 110) is None


def test_lock_tolerance_edges():
    period = 1 / 1.6e9
    in_rise = period * np.arange(120)
    inside = waveform.cycle_duty(*locking_output(in_rise, period, 0, 0.5)) + 1.4
    outside = waveform.cycle_duty(*locking_output(in_rise, period, 0, 0.5)) + 1.6
    out_rise = locking_output(in_rise, period, 0, 0.5)[0]

    assert waveform.lock_cycle(in_rise, out_rise, inside, 10, 110) == 0
    assert waveform.lock_cycle(in_rise, out_rise, outside, 10, 110) is None


# overshoot

PROFILE = np.array([1.0, 0.6, 0.2, -0.15, -0.1, -0.03, 0.01, 0.0, 0.0])


@pytest.mark.parametrize("step", [31e-12, -125e-12])
def test_overshoot_of_a_ringing_error(step):
    assert waveform.overshoot(step * PROFILE, step) == pytest.approx(15)


def test_overshoot_from_a_static_offset():
    step, offset = 31e-12, -4e-12
    assert waveform.overshoot(step * PROFILE + offset, step, offset) == pytest.approx(15)


def test_overshoot_of_a_damped_error_is_zero():
    step = 31e-12
    assert waveform.overshoot(step * np.array([1.0, 0.4, 0.1, 0.0, 0.0]), step) == 0


def test_overshoot_of_an_error_that_never_crosses():
    step = 31e-12
    assert math.isnan(waveform.overshoot(step * np.exp(-np.arange(20) / 30), step))


def test_overshoot_counts_only_after_the_crossing():
    step = 31e-12
    error = step * np.array([-0.5, 1.0, 0.3, -0.1, 0.0])
    assert waveform.overshoot(error[1:], step) == pytest.approx(10)
    assert waveform.overshoot(error, step) == pytest.approx(50)


# average

def test_average_over_a_window():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 2.0, 0.0])
    assert waveform.average(t, y, 0.5, 2.5) == pytest.approx(1.75)


# reading

def test_real_head_is_read_by_name():
    data = waveform.read_wrdata(CASES / "head.txt", ("v(y)", "i(vsup)"))
    assert list(data) == ["time", "v(a)", "v(y)", "i(vsup)"]
    assert data["time"] == pytest.approx([0.0, 1e-14])
    assert data["i(vsup)"][0] == pytest.approx(-2.6596933e-11)


def test_branch_name_reads_as_current(tmp_path):
    path = tmp_path / "branch.txt"
    path.write_text(" time vsup#branch\n 0 -1e-3\n 1e-12 -1e-3\n")
    assert "i(vsup)" in waveform.read_wrdata(path, ("i(vsup)",))


@pytest.mark.parametrize("name, message", [("truncated.txt", "truncated"), ("garbled.txt", "not a number"),
                                           ("backwards.txt", "backwards"), ("one_row.txt", "at least 2"),
                                           ("absent.txt", "cannot read")])
def test_bad_file_raises(name, message):
    with pytest.raises(waveform.WaveformError, match=message) as raised:
        waveform.read_wrdata(CASES / name)
    assert isinstance(raised.value, ValueError)


def test_missing_column_raises():
    with pytest.raises(waveform.WaveformError, match=r"no column v\(ckout\)"):
        waveform.read_wrdata(CASES / "head.txt", ("v(ckout)",))


def test_standing_time_raises(tmp_path):
    path = tmp_path / "standing.txt"
    path.write_text(" time v(a)\n 1e-12 0\n 1e-12 1\n")
    with pytest.raises(waveform.WaveformError, match="does not advance"):
        waveform.read_wrdata(path)
