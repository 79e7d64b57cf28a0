import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design" / "runs"))
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402
import ripple_record  # noqa: E402
from records import RecordError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CLOCK = 5e5
START, STOP = 22e-6, 62e-6


def uneven_time(start=START - 10e-9, stop=STOP + 10e-9, seed=3):
    """Steps of 0.2 to 10 ns, crowded to 0.2 ns within 20 ns of each clock edge, as ngspice takes them."""
    rng = np.random.default_rng(seed)
    times = [start]
    while times[-1] < stop:
        phase = (times[-1] * 2 * CLOCK) % 1
        near_edge = min(phase, 1 - phase) < 20e-9 * 2 * CLOCK
        times.append(times[-1] + (0.2e-9 if near_edge else rng.uniform(0.2e-9, 10e-9)))
    return np.array(times)


def out_less_vref(time, mean=-30e-6):
    """At OUT: a mean, 40 uV peak at the clock and 10 uV at its third harmonic."""
    return (mean + 40e-6 * np.cos(2 * math.pi * CLOCK * time + 0.3)
            + 10e-6 * np.sin(2 * math.pi * 3 * CLOCK * time))


def run_folder(folder, log="ripple_run_log.txt", mean=-30e-6):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / log, folder / "run.log")
    time = uneven_time()
    np.savetxt(folder / "ripple.txt", np.column_stack([time, out_less_vref(time, mean)]), fmt="%.8e")
    return folder


# RESAMPLING

def test_uneven_record_gives_the_known_lines():
    time = uneven_time()
    samples = ripple_record.resample(time, out_less_vref(time), START, STOP, 20 * ripple_record.SAMPLES_PER_PERIOD)
    lines = records.ripple_lines(samples, 1 / (CLOCK * ripple_record.SAMPLES_PER_PERIOD), CLOCK, 5, min_periods=20)
    assert lines[0] == pytest.approx(40e-6, rel=2e-3)
    assert lines[2] == pytest.approx(10e-6, rel=2e-3)
    assert max(lines[1], lines[3], lines[4]) < 1e-8
    assert np.mean(samples) == pytest.approx(-30e-6, abs=1e-9)


def test_a_spike_between_cells_keeps_its_area():
    time = np.array([START, 31.002e-6, 31.003e-6, 31.004e-6, STOP])
    values = np.array([0.0, 0.0, 1e-3, 0.0, 0.0])
    samples = ripple_record.resample(time, values, START, STOP, 4000)
    assert np.sum(samples) * (STOP - START) / 4000 == pytest.approx(1e-12, rel=1e-9)
    assert np.count_nonzero(samples) == 1


def test_a_record_short_of_the_window_fails():
    time = np.linspace(START, 61.9e-6, 100)
    with pytest.raises(RecordError, match="not the window"):
        ripple_record.resample(time, np.zeros(100), START, STOP, 4000)


def test_twenty_periods_need_their_own_minimum():
    with pytest.raises(RecordError, match="at least 64"):
        records.ripple_lines(np.zeros(20 * 200), 1e-8, CLOCK, 5)
    assert records.ripple_lines(np.zeros(20 * 200), 1e-8, CLOCK, 5, min_periods=20) == [0.0] * 5


# RUN FOLDERS

def test_run_is_referred_to_the_input_with_its_sign(tmp_path):
    row = ripple_record.transistor_row(run_folder(tmp_path / "run"), "fast")
    assert row["clock_hz"] == pytest.approx(CLOCK) and row["periods"] == 20
    assert row["mean_uv"] == pytest.approx(-3.0, abs=1e-3)
    assert row["lines_uv"][:5] == pytest.approx([4.0, 0.0, 1.0, 0.0, 0.0], rel=2e-3, abs=1e-3)


def test_record_against_the_decks_mean_of_the_other_sign_fails(tmp_path):
    with pytest.raises(RecordError, match="vos_uv"):
        ripple_record.transistor_row(run_folder(tmp_path / "run", mean=30e-6), "fast")


@pytest.mark.parametrize("record, message", [
    (None, "no record"),
    ("ripple_garbled.txt", "not numeric"),
    ("ripple_short.txt", "not the window"),
])
def test_missing_or_bad_record_fails(tmp_path, record, message):
    folder = run_folder(tmp_path / "run")
    (folder / "ripple.txt").unlink()
    if record:
        shutil.copy(CASES / record, folder / "ripple.txt")
    with pytest.raises(RecordError, match=message):
        ripple_record.transistor_row(folder, "fast")


def test_stopped_or_missing_run_fails(tmp_path):
    with pytest.raises(RecordError, match="transient stopped"):
        ripple_record.transistor_row(run_folder(tmp_path / "stopped", log="ripple_run_stopped_log.txt"), "fast")
    with pytest.raises(RecordError, match="no run.log"):
        ripple_record.transistor_row(tmp_path / "absent", "fast")


# WHOLE SCRIPT

def model_folder(folder, gain):
    """Model records with 3 uV at each range's clock, input-referred, and parameters beside them."""
    folder.mkdir()
    for range_name, clock in (("fast", 5e5), ("lp", 1e5)):
        time = 1e-8 * np.arange(round(64 / (clock * 1e-8)))
        values = 1e-4 + gain * 3e-6 * np.sin(2 * math.pi * clock * time)
        header = f"# range={range_name} frequency_hz=0 amplitude_v=0 clock_hz={clock} interval_s=1e-08 periods=64 ready=1\n"
        text = header + "".join(f"{value:.12e}\n" for value in values) + f"# samples={len(values)}\n"
        (folder / f"ripple_{range_name}.txt").write_text(text)
    settings = {name: 1e-3 for name in records.PARAMETERS} | {"STAGE_GAIN": gain}
    (folder / "parameters.txt").write_text("".join(f"-G{name}={value!r}\n" for name, value in settings.items()))


def test_script_writes_the_table_and_a_small_picture(tmp_path):
    model_folder(tmp_path / "model", 9.97476)
    runs = tmp_path / "runs" / "spec"
    run_folder(runs / "ripple_fast" / "tt")
    run_folder(runs / "ripple_lp" / "tt")
    done = subprocess.run([sys.executable, str(ROOT / "design" / "runs" / "ripple_record.py"), str(tmp_path / "runs"),
                           "--model", str(tmp_path / "model"), "--parameters", str(tmp_path / "model" / "parameters.txt"),
                           "--table", str(tmp_path / "ripple.rst"), "--plot", str(tmp_path / "ripple.png")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    table = (tmp_path / "ripple.rst").read_text()
    assert "fast   500 kHz  model      3.000" in table
    assert "fast   500 kHz  extracted  4.000" in table
    assert 0 < (tmp_path / "ripple.png").stat().st_size < records.PNG_LIMIT


def test_script_without_the_model_records_fails(tmp_path):
    model_folder(tmp_path / "model", 10.0)
    (tmp_path / "model" / "ripple_lp.txt").unlink()
    run_folder(tmp_path / "runs" / "spec" / "ripple_fast" / "tt")
    run_folder(tmp_path / "runs" / "spec" / "ripple_lp" / "tt")
    done = subprocess.run([sys.executable, str(ROOT / "design" / "runs" / "ripple_record.py"), str(tmp_path / "runs"),
                           "--model", str(tmp_path / "model"), "--parameters", str(tmp_path / "model" / "parameters.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "ripple_lp.txt" in done.stderr
