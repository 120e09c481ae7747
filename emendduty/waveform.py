import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, required=()):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read the waveform ({error.strerror})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    names = [_column_name(name) for name in lines[0][1].split()]
    rows = lines[1:]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least 2 are needed")

    # field count
    for number, line in rows:
        if len(fields := line.split()) != len(names):
            where = "truncated last line" if number == rows[-1][0] else "wrong field count"
            raise WaveformError(f"{path}: line {number}: {where}, {len(fields)} fields under {len(names)} names")

    # numbers
    try:
        table = np.loadtxt([line for _, line in rows], ndmin=2, comments=None)
    except ValueError:
        bad = next(((number, field) for number, line in rows for field in line.split() if not _is_number(field)), None)
        raise WaveformError(f"{path}: line {bad[0]}: '{bad[1]}' is not a number" if bad else f"{path}: unreadable numbers") from None
    if not np.all(np.isfinite(table)):
        number = rows[int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])][0]
        raise WaveformError(f"{path}: line {number}: value is not finite")

    columns = dict(zip(names, table.T))
    missing = [name for name in ("time", *required) if name not in columns]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (columns are {' '.join(names)})")

    # equal times are accepted because ngspice prints a fixed number of digits and two close points can print alike
    step = np.diff(columns["time"])
    if np.any(step < 0):
        number = rows[int(np.flatnonzero(step < 0)[0]) + 1][0]
        raise WaveformError(f"{path}: line {number}: time goes backwards")
    if not step.sum() > 0:
        raise WaveformError(f"{path}: time does not advance")
    return columns


def _column_name(name):
    name = name.lower()
    if name.endswith("#branch"):
        return f"i({name.removesuffix('#branch')})"
    return name


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def pick(values, index):
    """values[index], nan past the end."""
    return np.append(values, np.nan)[np.minimum(index, values.size)]


def crossings(t, v, level, direction=1, band=0.0):
    """Times at which v passes level going up (direction 1) or down (-1).

    An edge counts only once v has left the band of +-band around level on both sides, so noise near
    the level gives no extra edges. The time is interpolated linearly between the samples around the level.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    over = direction * (v - level)
    side = np.where(over > band, 1, np.where(over < -band, -1, 0))
    known = np.flatnonzero(side)
    arrivals = known[1:][(side[known[:-1]] < 0) & (side[known[1:]] > 0)]
    below = np.flatnonzero(over <= 0)
    start = below[np.searchsorted(below, arrivals) - 1]
    fraction = -over[start] / (over[start + 1] - over[start])
    return t[start] + fraction * (t[start + 1] - t[start])


def high_times(rise, fall):
    """High time of each cycle rise[i] to rise[i+1]; nan where no fall lies inside."""
    rise, fall = np.asarray(rise, float), np.asarray(fall, float)
    if rise.size < 2:
        return np.empty(0)
    after = pick(fall, np.searchsorted(fall, rise[:-1], side="right"))
    return np.where(after < rise[1:], after - rise[:-1], np.nan)


def cycle_duty(rise, fall):
    """Duty in percent of each cycle rise[i] to rise[i+1]."""
    return 100 * high_times(rise, fall) / np.diff(rise)


def rising_delays(in_rise, out_rise):
    """Time from each input rise to the first output rise at or after it; nan where there is none."""
    in_rise, out_rise = np.asarray(in_rise, float), np.asarray(out_rise, float)
    return pick(out_rise, np.searchsorted(out_rise, in_rise)) - in_rise


def edge_delta(low_delays, high_delays):
    return abs(np.mean(high_delays) - np.mean(low_delays))


def segments(rise, fall, duty_tolerance=2.0, period_tolerance=0.01, shortest=8):
    """Runs of input cycles of one duty and one period, as (first, last) cycle indices.

    Cycle i runs from rise[i] to rise[i + 1]. A run ends where a cycle's duty or period leaves the
    tolerance around the run's first cycle. Runs shorter than shortest cycles are dropped, which
    removes the odd cycles where the stimulus changes.
    """
    duty, period = cycle_duty(rise, fall), np.diff(rise)
    runs, first = [], 0
    for index in range(1, duty.size + 1):
        if index == duty.size or not (abs(duty[index] - duty[first]) <= duty_tolerance
                                      and abs(period[index] / period[first] - 1) <= period_tolerance):
            if index - first >= shortest:
                runs.append((first, index - 1))
            first = index
    return runs


def lock_cycle(in_rise, out_rise, out_duty, first, last, target=50.0, tolerance=1.5):
    """Input cycles from cycle first to the cycle from which every cycle up to last is locked.

    A cycle is locked when exactly one output rise falls in it and the output cycle starting at that
    rise has a duty within target +-tolerance. out_duty[j] is the duty of the output cycle that starts
    at out_rise[j]. Returns None when cycle last itself is not locked.
    """
    in_rise, out_rise, out_duty = np.asarray(in_rise, float), np.asarray(out_rise, float), np.asarray(out_duty, float)
    if last < first or last + 1 >= in_rise.size:
        return None
    starts = np.searchsorted(out_rise, in_rise[first:last + 2])
    count = np.diff(starts)
    locked = (count == 1) & (np.abs(pick(out_duty, starts[:-1]) - target) <= tolerance)
    if not locked[-1]:
        return None
    unlocked = np.flatnonzero(~locked)
    return int(unlocked[-1] + 1) if unlocked.size else 0


def overshoot(error, step, reference=0.0):
    """Overshoot in percent of the step, of a phase error that starts on the side of step.

    Only the cycles from the first one where error reaches reference count. nan when error never
    gets there or is not defined in every cycle.
    """
    relative = (np.asarray(error, float) - reference) / step if step else np.array([np.nan])
    if not np.all(np.isfinite(relative)):
        return math.nan
    crossed = np.flatnonzero(relative <= 0)
    if not crossed.size:
        return math.nan
    return 100 * max(0.0, -relative[crossed[0]:].min())


def worst(values, target):
    values = np.asarray(values, float)
    return values[np.argmax(np.abs(values - target))]


def average(t, y, start, end):
    """Time average of y from start to end, trapezoidal, with interpolated end points."""
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return np.trapezoid(values, times) / (end - start)
