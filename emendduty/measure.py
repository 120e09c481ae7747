import argparse
import math
import os
import sys
import warnings
from pathlib import Path

import numpy as np

from emendduty import waveform

FAILED = 1e6
MEASURED = 16
SKIPPED = 2
CLOCKS = ("v(ckin)", "v(ckout)", "v(vdd)")
REQUIRED = {"loop": (*CLOCKS, "v(en)", "i(vsup)"), "capture": CLOCKS, "enable": (*CLOCKS, "v(en)"),
            "sag": (*CLOCKS, "v(en)")}


class Edges:
    def __init__(self, data):
        self.time = data["time"]
        self.vdd = data["v(vdd)"][0]
        self.level = self.vdd / 2

        # edges are taken at the rail's own mid level, which moves when the rail sags
        # a small band keeps solver noise on a slow node from counting as edges
        band = 0.02 * self.vdd
        clock_in = data["v(ckin)"] - data["v(vdd)"] / 2
        clock_out = data["v(ckout)"] - data["v(vdd)"] / 2
        self.in_rise = waveform.crossings(self.time, clock_in, 0.0, 1, band)
        self.in_fall = waveform.crossings(self.time, clock_in, 0.0, -1, band)
        self.out_rise = waveform.crossings(self.time, clock_out, 0.0, 1, band)
        self.out_fall = waveform.crossings(self.time, clock_out, 0.0, -1, band)

        self.in_period = np.diff(self.in_rise)
        self.in_duty = waveform.cycle_duty(self.in_rise, self.in_fall)
        self.out_high = waveform.high_times(self.out_rise, self.out_fall)
        self.out_duty = waveform.cycle_duty(self.out_rise, self.out_fall)
        self.segments = waveform.segments(self.in_rise, self.in_fall)

    def phases(self):
        """The first segment above 50% duty, the one below 50% just before it and the next one of another period.

        Segments are chosen by their duty rather than by their order, so a short-lived shift of the input
        (at enable, for instance) that makes a segment of its own does not displace the others.
        """
        low = high = stepped = None
        for segment in self.segments:
            duty = np.median(self.in_duty[segment[0]:segment[1] + 1])
            if high is None and duty < 50:
                low = segment
            elif high is None and low is not None:
                high = segment
            elif high is not None and abs(self.period(segment) / self.period(high) - 1) > 0.01:
                stepped = segment
                break
        return low, high, stepped

    def period(self, segment):
        return np.median(self.in_period[segment[0]:segment[1] + 1])

    def window(self, segment):
        """Input cycles (first, last) measured in a segment, or None when it is too short."""
        if segment is None:
            return None
        last = segment[1] - SKIPPED
        first = last - MEASURED + 1
        return (first, last) if first >= segment[0] else None

    def span(self, window):
        return self.in_rise[window[0]], self.in_rise[window[1] + 1]

    def output_cycles(self, segment):
        """The last MEASURED whole output cycles of a segment, leaving out its last SKIPPED input cycles."""
        window = self.window(segment)
        if window is None:
            return None
        begin, end = self.in_rise[segment[0]], self.span(window)[1]
        cycles = np.flatnonzero((self.out_rise[:-1] >= begin) & (self.out_rise[:-1] < end))
        return cycles[-MEASURED:] if cycles.size >= MEASURED else None

    def duty(self, segment):
        cycles = self.output_cycles(segment)
        return math.nan if cycles is None else np.mean(self.out_duty[cycles])

    def worst_duty(self, segment):
        cycles = self.output_cycles(segment)
        return math.nan if cycles is None else waveform.worst(self.out_duty[cycles], 50.0)

    def delays(self, segment):
        window = self.window(segment)
        if window is None:
            return np.array([np.nan])
        return waveform.rising_delays(self.in_rise[window[0]:window[1] + 1], self.out_rise)

    def phase_error(self, first, last):
        """T_in - 2 t_high_out of input cycles first to last, pairing each with the next output cycle."""
        high = waveform.pick(self.out_high, np.searchsorted(self.out_rise, self.in_rise[first:last + 1]))
        return self.in_period[first:last + 1] - 2 * high


def loop_figures(data):
    edges = Edges(data)
    low, high, stepped = edges.phases()
    figures = [("duty_pct", edges.duty(low)), ("duty_pct", edges.duty(high)),
               ("duty_worst_pct", edges.worst_duty(low)), ("duty_worst_pct", edges.worst_duty(high))]

    # delays
    low_delays, high_delays = edges.delays(low), edges.delays(high)
    figures += [("edge_delta_ps", 1e12 * waveform.edge_delta(low_delays, high_delays)),
                ("delay_ps", 1e12 * np.mean(low_delays))]

    # jitter
    cycles = edges.output_cycles(low)
    jitter = math.nan if cycles is None else np.sqrt(np.mean(np.diff(edges.out_high[cycles]) ** 2))
    figures.append(("jitter_ps", 1e12 * jitter))

    figures.append(("lock_cycles", lock_cycles(edges, data["v(en)"], low)))

    # period step
    # the error is taken from its locked value before the step, so a static duty offset does not read as overshoot
    overshoot = math.nan
    before, after = edges.window(high), edges.window(stepped)
    if before is not None and after is not None:
        locked = np.mean(edges.phase_error(*before))
        error = edges.phase_error(high[1] + 1, after[1])
        overshoot = waveform.overshoot(error, edges.period(stepped) - edges.period(high), locked)
    figures.append(("overshoot_pct", overshoot))

    # power
    power = math.nan
    if (measured := edges.window(low)) is not None:
        current = waveform.average(edges.time, -data["i(vsup)"], *edges.span(measured))
        power = 1e3 * edges.vdd * current
    figures.append(("power_mw", power))
    return figures


def lock_cycles(edges, enable, segment):
    """Input cycles from the first input rise after enable to lock, held up to the end of segment."""
    if segment is None:
        return math.nan
    rise = waveform.crossings(edges.time, enable, edges.level)
    start = edges.time[0] if enable[0] > edges.level else (rise[0] if rise.size else math.inf)
    first = int(np.searchsorted(edges.in_rise, start))
    lock = waveform.lock_cycle(edges.in_rise, edges.out_rise, edges.out_duty, first, segment[1])
    return math.nan if lock is None else lock


def enable_figures(data):
    edges = Edges(data)
    last = edges.segments[-1] if edges.segments else None
    return [("lock_cycles", lock_cycles(edges, data["v(en)"], last)), ("duty_pct", edges.duty(last)),
            ("duty_worst_pct", edges.worst_duty(last))]


def sag_figures(data):
    """Duty at the low rail and after it, the worst cycle from the start of the sag, and lock kept from enable."""
    edges = Edges(data)
    rail = data["v(vdd)"]
    last = edges.in_duty.size - 1 - SKIPPED
    run = (0, last) if last >= MEASURED else None
    sagged = np.flatnonzero(rail < edges.vdd - 0.01)
    if run is None or sagged.size == 0:
        return [("duty_pct", math.nan), ("duty_worst_pct", math.nan), ("lock_cycles", math.nan)]

    # input cycles at the bottom of the sag, after it, and from its start to the end
    bottom = np.flatnonzero(rail < rail.min() + 0.005)
    start, back = edges.time[sagged[0]], edges.time[sagged[-1]]
    low = (int(np.searchsorted(edges.in_rise, edges.time[bottom[0]])),
           int(np.searchsorted(edges.in_rise, edges.time[bottom[-1]])) - 1)
    after = (int(np.searchsorted(edges.in_rise, back)), run[1])
    worst = math.nan
    end = edges.in_rise[last + 1]
    cycles = np.flatnonzero((edges.out_rise[:-1] >= start) & (edges.out_rise[:-1] < end))
    if cycles.size:
        worst = waveform.worst(edges.out_duty[cycles], 50.0)
    return [("duty_pct", edges.duty(low)), ("duty_pct", edges.duty(after)), ("duty_worst_pct", worst),
            ("lock_cycles", lock_cycles(edges, data["v(en)"], run))]


def capture_figures(data):
    edges = Edges(data)
    narrow, wide, _ = edges.phases()
    return [("duty_pct", edges.duty(narrow)), ("duty_pct", edges.duty(wide)),
            ("duty_worst_pct", edges.worst_duty(narrow)), ("duty_worst_pct", edges.worst_duty(wide))]


FIGURES = {"loop": loop_figures, "capture": capture_figures, "enable": enable_figures, "sag": sag_figures}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m emendduty.measure",
                                     description="Print the duty, lock and edge figures of a loop, capture, enable or sag testbench run.")
    parser.add_argument("bench", choices=FIGURES)
    parser.add_argument("file", nargs="?", help="wrdata file, by default BENCH.txt in $SIGNOFF_DIR")
    options = parser.parse_args(arguments)

    path = options.file
    if path is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("error: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 1
        path = Path(os.environ["SIGNOFF_DIR"]) / f"{options.bench}.txt"
    try:
        data = waveform.read_wrdata(path, REQUIRED[options.bench])
    except waveform.WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # an unmeasurable figure is a nan here and is printed as FAILED, so numpy need not warn about it
    with warnings.catch_warnings(), np.errstate(all="ignore"):
        warnings.simplefilter("ignore", RuntimeWarning)
        figures = FIGURES[options.bench](data)
    for name, value in figures:
        print(f"{name} = {value:g}" if np.isfinite(value) else f"{name} = {FAILED:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
