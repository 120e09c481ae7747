import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from emendduty import measure
from test_waveform import CASES, VDD, trapezoid

ROOT = Path(__file__).parents[1]
DELAY = 40e-12
RINGING = np.exp(-np.arange(80) / 5) * np.cos(2 * np.pi * np.arange(80) / 12)


def write_wrdata(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<14}" for name in names) + " "]
    lines += [" " + " ".join(f"{value: .7e}" for value in row) + " " for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def waves(in_rises, in_falls, out_rises, out_falls, enable, current=-1e-3):
    """Columns of a loop run, sampled at every corner of the piecewise-linear waves."""
    clock_in, clock_out = trapezoid(in_rises, in_falls), trapezoid(out_rises, out_falls)
    enable_wave = trapezoid([enable], [])
    time = np.unique(np.concatenate([clock_in[0], clock_out[0], enable_wave[0]]))
    return {"time": time,
            "v(en)": np.interp(time, *enable_wave),
            "v(ckin)": np.interp(time, *clock_in),
            "v(ckout)": np.interp(time, *clock_out),
            "v(vdd)": np.full(time.size, VDD),
            "i(vsup)": np.full(time.size, current)}


def loop_run(frequency, step, lock=40, skew=6e-12, offset=1e-12, locked_duty=0.5, enabled=4, early_duty=0.25):
    """A loop run in which the output locks lock cycles after enable and rings after the period step.

    The output rises DELAY after the input (DELAY + skew at 75%), its high time is off its locked value
    by offset, and its phase error after the step follows RINGING.
    """
    period = 1 / frequency
    periods = np.array([period] * 240 + [period * (1 + step)] * 70)
    duties = np.array([early_duty] * 20 + [0.25] * 160 + [0.75] * 130)
    rises = 100e-12 + np.concatenate([[0.0], np.cumsum(periods)])[:-1]
    falls = rises + duties * periods

    # output
    cycle = np.arange(rises.size)
    delays = np.where(cycle >= 180, DELAY + skew, DELAY)
    highs = np.where(cycle < enabled + lock, 0.42 * period, locked_duty * period) + offset
    after = cycle >= 240
    shift = (periods[after] - period * step * RINGING[cycle[after] - 240]) / 2 - locked_duty * period
    highs[after] += shift
    out_rises = (rises + delays)[enabled:]
    out_falls = out_rises + highs[enabled:]
    return waves(rises, falls, out_rises, out_falls, rises[enabled] - 0.5 * period)


def expected_overshoot():
    crossed = np.flatnonzero(RINGING <= 0)[0]
    return 100 * max(0.0, -RINGING[crossed:].min())


def figures(lines):
    found = {}
    for line in lines.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def run(arguments, **environment):
    return subprocess.run([sys.executable, "-m", "emendduty.measure", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=os.environ | environment)


# loop

@pytest.mark.parametrize("frequency, step", [(1.6e9, 0.05), (0.4e9, -0.05)])
def test_loop_figures(tmp_path, capsys, frequency, step):
    path = tmp_path / "loop.txt"
    write_wrdata(path, loop_run(frequency, step))

    assert measure.main(["loop", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    duty = 50 + 100 * 1e-12 * frequency
    assert found["duty_pct"] == pytest.approx([duty, duty], abs=1e-3)
    assert found["edge_delta_ps"] == pytest.approx([6], abs=1e-3)
    assert found["delay_ps"] == pytest.approx([40], abs=1e-3)
    assert found["jitter_ps"] == pytest.approx([0], abs=1e-3)
    assert found["lock_cycles"] == [40]
    assert found["overshoot_pct"] == pytest.approx([expected_overshoot()], abs=0.1)
    assert found["power_mw"] == pytest.approx([1.2], rel=1e-5)


def test_early_input_shift_is_passed_over(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_wrdata(path, loop_run(1.6e9, 0.05, early_duty=0.29))

    assert measure.main(["loop", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["duty_pct"] == pytest.approx([50.16, 50.16], abs=1e-3)
    assert found["lock_cycles"] == [40]
    assert found["overshoot_pct"] == pytest.approx([expected_overshoot()], abs=0.1)


def test_shorter_delay_at_75_percent_reads_the_same(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_wrdata(path, loop_run(1.6e9, 0.05, skew=-6e-12))

    assert measure.main(["loop", str(path)]) == 0
    assert figures(capsys.readouterr().out)["edge_delta_ps"] == pytest.approx([6], abs=1e-3)


def test_unlocked_loop_reads_failed(tmp_path, capsys):
    path = tmp_path / "loop.txt"
    write_wrdata(path, loop_run(1.6e9, 0.05, offset=0, locked_duty=0.47))

    assert measure.main(["loop", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["lock_cycles"] == [1e6]
    assert found["duty_pct"] == pytest.approx([47, 47], abs=1e-3)


def test_loop_that_stops_early_reads_failed_after(tmp_path, capsys):
    columns = loop_run(1.6e9, 0.05)
    kept = columns["time"] < 150 / 1.6e9
    path = tmp_path / "loop.txt"
    write_wrdata(path, {name: values[kept] for name, values in columns.items()})

    assert measure.main(["loop", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["duty_pct"] == [pytest.approx(50.16, abs=1e-3), 1e6]
    assert found["edge_delta_ps"] == [1e6]
    assert found["overshoot_pct"] == [1e6]


def test_loop_from_the_run_folder(tmp_path):
    write_wrdata(tmp_path / "loop.txt", loop_run(1.6e9, 0.05))

    done = run(["loop"], SIGNOFF_DIR=str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert len(figures(done.stdout)["duty_pct"]) == 2


# capture

def test_capture_figures(tmp_path, capsys):
    period = 1 / 1.6e9
    rises = 100e-12 + period * np.arange(200)
    falls = rises + np.where(np.arange(200) < 100, 0.1, 0.9) * period
    path = tmp_path / "capture.txt"
    columns = waves(rises, falls, rises + DELAY, rises + DELAY + period / 2, 50e-12)
    write_wrdata(path, {name: values for name, values in columns.items() if name not in ("v(en)", "i(vsup)")})

    assert measure.main(["capture", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["duty_pct"] == pytest.approx([50, 50], abs=1e-3)


# enable

def enable_run(locked_from=25, locked_duty=0.5, stuck_duty=0.1, cycles=170, enabled=3.5):
    """An enable run at 0.4 GHz whose output holds stuck_duty until cycle locked_from, then locked_duty."""
    period = 1 / 0.4e9
    rises = 100e-12 + period * np.arange(cycles)
    cycle = np.arange(cycles)
    first = int(np.ceil(enabled))
    highs = np.where(cycle < locked_from, stuck_duty, locked_duty) * period
    out_rises = (rises + DELAY)[first:]
    columns = waves(rises, rises + 0.75 * period, out_rises, out_rises + highs[first:], 100e-12 + enabled * period)
    return {name: values for name, values in columns.items() if name != "i(vsup)"}


def test_enable_figures(tmp_path, capsys):
    path = tmp_path / "enable.txt"
    write_wrdata(path, enable_run(locked_from=25, locked_duty=0.49))

    assert measure.main(["enable", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["lock_cycles"] == [25 - 4]
    assert found["duty_pct"] == pytest.approx([49], abs=1e-3)
    assert found["duty_worst_pct"] == pytest.approx([49], abs=1e-3)


def test_stuck_enable_reads_failed(tmp_path, capsys):
    path = tmp_path / "enable.txt"
    write_wrdata(path, enable_run(locked_from=1000))

    assert measure.main(["enable", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["lock_cycles"] == [1e6]
    assert found["duty_pct"] == pytest.approx([10], abs=1e-3)


def test_enable_without_en_column_prints_no_figure(tmp_path):
    columns = enable_run()
    del columns["v(en)"]
    path = tmp_path / "enable.txt"
    write_wrdata(path, columns)

    done = run(["enable", str(path)])
    assert done.returncode != 0
    assert "= " not in done.stdout
    assert "no column v(en)" in done.stderr


# sag

def sag_run(lost=(), low=1.08, frequency=1.6e9, cycles=200, enabled=4, locked_from=30):
    """An output locked at 50% from locked_from, 40% in the lost cycles, while the rail sags in cycles 80 to 140."""
    period = 1 / frequency
    rises = 100e-12 + period * np.arange(cycles)
    cycle = np.arange(cycles)
    highs = np.where(cycle < locked_from, 0.42, 0.5) * period
    highs[list(lost)] = 0.4 * period
    out_rises = (rises + DELAY)[enabled:]
    columns = waves(rises, rises + 0.25 * period, out_rises, out_rises + highs[enabled:],
                    rises[enabled] - 0.5 * period)

    # the clocks swing to the rail, which falls and comes back in 1 ns
    corners = [rises[80], rises[80] + 1e-9, rises[140], rises[140] + 1e-9]
    time = np.unique(np.concatenate([columns["time"], corners]))
    rail = np.interp(time, [0.0, *corners, time[-1]], [VDD, VDD, low, low, VDD, VDD])
    sagged = {name: np.interp(time, columns["time"], values) for name, values in columns.items() if name != "time"}
    for name in ("v(ckin)", "v(ckout)", "v(en)"):
        sagged[name] *= rail / VDD
    sagged["v(vdd)"] = rail
    del sagged["i(vsup)"]
    return {"time": time, **sagged}


@pytest.mark.parametrize("lost, worst, lock", [((), 50, 30 - 4), (range(100, 110), 40, 110 - 4)])
def test_sag_figures(tmp_path, capsys, lost, worst, lock):
    path = tmp_path / "sag.txt"
    write_wrdata(path, sag_run(lost=lost))

    assert measure.main(["sag", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["duty_pct"] == pytest.approx([50, 50], abs=1e-3)
    # the rail moves during an edge in the 1 ns ramps, which shifts that edge a little
    assert found["duty_worst_pct"] == pytest.approx([worst], abs=0.01)
    assert found["lock_cycles"] == [lock]


def test_sag_without_sag_prints_failed(tmp_path, capsys):
    path = tmp_path / "sag.txt"
    write_wrdata(path, sag_run(low=VDD))

    assert measure.main(["sag", str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["duty_pct"] == [1e6]
    assert found["lock_cycles"] == [1e6]


# bad input

@pytest.mark.parametrize("name", ["truncated.txt", "garbled.txt", "backwards.txt", "one_row.txt", "absent.txt"])
def test_bad_file_prints_no_figure(name):
    done = run(["loop", str(CASES / name)])
    assert done.returncode != 0
    assert "= " not in done.stdout
    assert done.stderr.startswith("error: ")


def test_missing_column_prints_no_figure():
    done = run(["loop", str(CASES / "head.txt")])
    assert done.returncode != 0
    assert "= " not in done.stdout
    assert "no column" in done.stderr


def test_no_run_folder_prints_no_figure():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "emendduty.measure", "loop"], cwd=ROOT, capture_output=True,
                          text=True, env=environment)
    assert done.returncode != 0
    assert done.stdout == ""
