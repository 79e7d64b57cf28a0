import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import wake  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 5e-9


def record(tmp_path, out, ready, pd, time):
    path = tmp_path / "wake.txt"
    np.savetxt(path, np.column_stack([time, out, time, ready, time, pd]))
    return path


def step_signals(tau=1e-6, t_pd=1e-6, t_start=5e-6, t_ready=15e-6, final=1.2, end=40e-6):
    time = np.arange(0, end, STEP)
    out = np.where(time < t_start, 0.0, final * (1 - np.exp(-(time - t_start) / tau)))
    pd = np.where(time < t_pd, 1.2, 0.0)
    ready = np.where(time < t_ready, 0.0, 1.2)
    return time, out, ready, pd


def run(path, window_us=5.0):
    return wake.measure(*wake.load(path), final_window=window_us * 1e-6)


def test_exponential_settling(tmp_path):
    figures = run(record(tmp_path, *step_signals()[1:], step_signals()[0]))
    expected = 5.0 + math.log(1000) - 1.0
    assert figures["t_settle_us"] == pytest.approx(expected, abs=0.02)
    assert figures["t_ready_us"] == pytest.approx(14.0, abs=0.01)
    assert figures["ready_margin_us"] == pytest.approx(14.0 - expected, abs=0.02)


def test_twice_the_time_constant_doubles_the_tail(tmp_path):
    time, out, ready, pd = step_signals(tau=2e-6)
    figures = run(record(tmp_path, out, ready, pd, time))
    assert figures["t_settle_us"] == pytest.approx(4.0 + 2 * math.log(1000), abs=0.03)


def test_negative_output_settles_the_same(tmp_path):
    time, out, ready, pd = step_signals()
    figures = run(record(tmp_path, -out, ready, pd, time))
    assert figures["t_settle_us"] == pytest.approx(4.0 + math.log(1000), abs=0.02)


def test_ready_falling_edge_is_not_taken(tmp_path):
    time, out, ready, pd = step_signals()
    ready = np.where((time > 2e-6) & (time < 15e-6), 0.0, 1.2)
    ready[time < 0.5e-6] = 1.2
    figures = run(record(tmp_path, out, ready, pd, time))
    assert figures["t_ready_us"] == pytest.approx(14.0, abs=0.01)


def test_pd_rising_edge_is_not_taken(tmp_path):
    time, out, ready, pd = step_signals()
    pd = np.where(time < 0.3e-6, 0.0, np.where(time < 1e-6, 1.2, 0.0))
    figures = run(record(tmp_path, out, ready, pd, time))
    assert figures["t_ready_us"] == pytest.approx(14.0, abs=0.01)


@pytest.mark.parametrize("order", ["large_first", "large_last"])
def test_latest_excursion_wins_in_either_order(tmp_path, order):
    time, out, ready, pd = step_signals(tau=0.2e-6)
    glitches = [(8e-6, 0.05), (11e-6, 0.003)]
    if order == "large_last":
        glitches = [(8e-6, 0.003), (11e-6, 0.05)]
    for at, size in glitches:
        out = out + np.where((time >= at) & (time < at + 100e-9), size, 0.0)
    figures = run(record(tmp_path, out, ready, pd, time))
    assert figures["t_settle_us"] == pytest.approx(10.1, abs=0.02)


def test_ready_before_settling_gives_negative_margin(tmp_path):
    time, out, ready, pd = step_signals(t_ready=8e-6)
    figures = run(record(tmp_path, out, ready, pd, time))
    assert figures["ready_margin_us"] < 0


def test_unsettled_record_fails(tmp_path):
    time, out, ready, pd = step_signals()
    out = out + 0.01 * np.sin(2 * np.pi * time / 2e-6)
    with pytest.raises(wake.RecordError):
        run(record(tmp_path, out, ready, pd, time))


def test_missing_ready_fails(tmp_path):
    time, out, _, pd = step_signals()
    with pytest.raises(wake.RecordError):
        run(record(tmp_path, out, np.zeros_like(time), pd, time))


def test_missing_record_fails(tmp_path):
    with pytest.raises(wake.RecordError):
        run(tmp_path / "absent.txt")


@pytest.mark.parametrize("name", ["wake_garbled.txt", "wake_short.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(wake.RecordError):
        run(CASES / name)


def test_command_line_fails_on_missing_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "wake.py"), str(tmp_path / "none.txt"),
                             "--final-window-us", "5"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_settle_us" not in result.stdout


def test_command_line_prints_figures(tmp_path):
    time, out, ready, pd = step_signals()
    path = record(tmp_path, out, ready, pd, time)
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "wake.py"), str(path),
                             "--final-window-us", "5"], capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["t_ready_us"]) == pytest.approx(14.0, abs=0.01)
