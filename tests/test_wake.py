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
HIGH = 1.2


def signals(final=0.2, start=0.0, tau=1e-6, t_start=3e-6, period=2e-6, vref=1.0, ready_at=18e-6,
            pd_at=2.01e-6, end=40e-6, ripple=2e-3):
    """OUT less VREF goes exponentially from start to final from t_start, with a sine at the clock
    frequency ten times the band on top. CLK rises half a step after each multiple of the period,
    and PD falls and READY rises half a step before pd_at and ready_at."""
    index = np.arange(round(end / STEP))
    time = index * STEP
    samples = round(period / STEP)
    clk = np.where((index - 1) % samples < samples // 2, HIGH, 0.0)
    pd = np.where(index < round(pd_at / STEP), HIGH, 0.0)
    ready = np.where(index < round(ready_at / STEP), 0.0, HIGH)
    elapsed = time - t_start
    signal = np.where(elapsed < 0, start, final + (start - final) * np.exp(-np.maximum(elapsed, 0) / tau))
    signal = signal + ripple * np.sin(2 * np.pi * time / period + 0.7)
    vref = np.broadcast_to(vref, time.shape)
    return {"time": time, "out": vref + signal, "vref": vref, "ready": ready, "pd": pd, "clk": clk}


def record(tmp_path, columns):
    path = tmp_path / "wake.txt"
    time = columns["time"]
    np.savetxt(path, np.column_stack([part for name in wake.SIGNALS for part in (time, columns[name])]))
    return path


def run(path, final_periods=3):
    return wake.measure(*wake.load(path), final_periods=final_periods)


def measured(tmp_path, final_periods=3, **changes):
    return run(record(tmp_path, signals(**changes)), final_periods)


# PD falls at 2.0075 us and the CLK edges are at 2.0025 us past each 2 us. With tau = 1 us from 3 us,
# the periods ending at 10 and 12 us are 2.9e-3 and 0.39e-3 of the signal away from it.
SETTLED = 10.0025 - 2.0075


def test_exponential_from_below(tmp_path):
    figures = measured(tmp_path)
    assert figures["t_settle_us"] == pytest.approx(SETTLED, abs=1e-3)
    assert figures["t_ready_us"] == pytest.approx(17.9975 - 2.0075, abs=1e-3)
    assert figures["ready_margin_us"] == pytest.approx(17.9975 - 10.0025, abs=1e-3)
    assert figures["signal_final_mv"] == pytest.approx(200.0, abs=1e-3)
    assert figures["clock_period_us"] == pytest.approx(2.0, abs=1e-6)


def test_exponential_from_above(tmp_path):
    figures = measured(tmp_path, start=0.5)
    assert figures["t_settle_us"] == pytest.approx(SETTLED, abs=1e-3)


def test_negative_signal(tmp_path):
    figures = measured(tmp_path, final=-0.2)
    assert figures["t_settle_us"] == pytest.approx(SETTLED, abs=1e-3)
    assert figures["signal_final_mv"] == pytest.approx(-200.0, abs=1e-3)


def test_twice_the_time_constant(tmp_path):
    # the period ending at 16 us is 2.6e-3 away, the next 0.95e-3
    figures = measured(tmp_path, tau=2e-6)
    assert figures["t_settle_us"] == pytest.approx(16.0025 - 2.0075, abs=1e-3)


def test_band_is_on_out_less_vref(tmp_path):
    # 0.1% of OUT's 1.2 V would end the settling 2 us earlier, at 8 us
    for vref in (1.0, 2.0, np.linspace(0.9, 1.1, round(40e-6 / STEP))):
        figures = measured(tmp_path, vref=vref)
        assert figures["t_settle_us"] == pytest.approx(SETTLED, abs=1e-3)


def test_periods_start_on_rising_edges(tmp_path):
    # periods from the falling edges would end at 9, 11, ... us and close at 11.0025 - 2.0075
    columns = signals()
    columns["clk"] = HIGH - columns["clk"]
    figures = run(record(tmp_path, columns))
    assert figures["t_settle_us"] == pytest.approx(11.0025 - 2.0075, abs=1e-3)
    assert figures["t_settle_us"] != pytest.approx(SETTLED, abs=0.1)


def test_period_comes_from_the_record(tmp_path):
    # with 4 us periods the periods ending at 12 and 16 us are 1.6e-3 and 0.03e-3 away
    figures = measured(tmp_path, period=4e-6)
    assert figures["clock_period_us"] == pytest.approx(4.0, abs=1e-6)
    assert figures["t_settle_us"] == pytest.approx(12.0025 - 2.0075, abs=1e-3)


@pytest.mark.parametrize("sizes", [(0.05, -0.01), (0.01, -0.05)])
def test_latest_excursion_wins_in_either_order(tmp_path, sizes):
    columns = signals(tau=0.2e-6)
    time = columns["time"]
    for at, size in zip((12.1e-6, 20.1e-6), sizes):
        columns["out"] = columns["out"] + np.where((time >= at) & (time < at + 100e-9), size, 0.0)
    figures = run(record(tmp_path, columns))
    assert figures["t_settle_us"] == pytest.approx(22.0025 - 2.0075, abs=1e-3)


def test_ready_before_settling_gives_negative_margin(tmp_path):
    figures = measured(tmp_path, ready_at=8e-6)
    assert figures["ready_margin_us"] == pytest.approx(7.9975 - 10.0025, abs=1e-3)


def test_ready_falling_edge_is_not_taken(tmp_path):
    columns = signals()
    time = columns["time"]
    columns["ready"] = np.where((time < 1e-6) | (time >= 18e-6), HIGH, 0.0)
    figures = run(record(tmp_path, columns))
    assert figures["t_ready_us"] == pytest.approx(17.9975 - 2.0075, abs=1e-3)


def test_pd_rising_edge_is_not_taken(tmp_path):
    columns = signals()
    time = columns["time"]
    columns["pd"] = np.where((time >= 0.3e-6) & (time < 2.01e-6), HIGH, 0.0)
    figures = run(record(tmp_path, columns))
    assert figures["t_ready_us"] == pytest.approx(17.9975 - 2.0075, abs=1e-3)


# FAILURES
def test_unsettled_record_fails(tmp_path):
    with pytest.raises(wake.RecordError, match="final"):
        measured(tmp_path, tau=8e-6)


def test_record_with_no_wake_up_fails(tmp_path):
    with pytest.raises(wake.RecordError, match="no wake-up"):
        measured(tmp_path, start=0.2)


def test_zero_signal_fails(tmp_path):
    with pytest.raises(wake.RecordError, match="zero"):
        measured(tmp_path, final=0.0, ripple=0.0)


@pytest.mark.parametrize("end", [9e-6, 11e-6])
def test_too_few_periods_after_pd_fail(tmp_path, end):
    with pytest.raises(wake.RecordError, match="CLK edges"):
        measured(tmp_path, end=end, ready_at=5e-6)


def test_missing_clock_pulse_fails(tmp_path):
    columns = signals()
    time = columns["time"]
    columns["clk"] = np.where((time > 20e-6) & (time < 22e-6), 0.0, columns["clk"])
    with pytest.raises(wake.RecordError, match="CLK periods"):
        run(record(tmp_path, columns))


def test_flat_clock_fails(tmp_path):
    columns = signals()
    columns["clk"] = np.zeros_like(columns["time"])
    with pytest.raises(wake.RecordError, match="CLK"):
        run(record(tmp_path, columns))


def test_missing_ready_fails(tmp_path):
    columns = signals()
    columns["ready"] = np.zeros_like(columns["time"])
    with pytest.raises(wake.RecordError, match="READY"):
        run(record(tmp_path, columns))


def test_pd_that_never_falls_fails(tmp_path):
    columns = signals()
    columns["pd"] = np.full_like(columns["time"], HIGH)
    with pytest.raises(wake.RecordError, match="PD"):
        run(record(tmp_path, columns))


def test_missing_record_fails(tmp_path):
    with pytest.raises(wake.RecordError):
        run(tmp_path / "absent.txt")


def test_record_without_vref_and_clk_fails(tmp_path):
    columns = signals()
    time = columns["time"]
    path = tmp_path / "wake.txt"
    np.savetxt(path, np.column_stack([time, columns["out"], time, columns["ready"], time, columns["pd"]]))
    with pytest.raises(wake.RecordError, match="columns"):
        run(path)


def test_record_with_nan_fails(tmp_path):
    columns = signals()
    columns["out"][5000] = np.nan
    with pytest.raises(wake.RecordError, match="finite"):
        run(record(tmp_path, columns))


@pytest.mark.parametrize("name", ["wake_garbled.txt", "wake_short.txt", "wake_shifted_time.txt"])
def test_garbled_record_fails(name):
    with pytest.raises(wake.RecordError):
        run(CASES / name)


# COMMAND LINE
def test_command_line_fails_on_missing_record(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "wake.py"), str(tmp_path / "none.txt"),
                             "--final-periods", "3"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "t_settle_us" not in result.stdout


def test_command_line_prints_figures(tmp_path):
    path = record(tmp_path, signals())
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "wake.py"), str(path),
                             "--final-periods", "3"], capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(lines["t_settle_us"]) == pytest.approx(SETTLED, abs=1e-3)
    assert float(lines["ready_margin_us"]) == pytest.approx(17.9975 - 10.0025, abs=1e-3)
