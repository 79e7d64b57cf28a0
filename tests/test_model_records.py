import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import records  # noqa: E402
from records import RecordError  # noqa: E402


# PARAMETERS FILE

def parameters_text(**changes):
    values = {name: 1e-3 * (k + 1) for k, name in enumerate(records.PARAMETERS)}
    values.update(STEP_S=1e-8, VIN_V=0.02, STAGE_GAIN=9.97476, CM1_V_PER_V=1.99e-4)
    values.update(changes)
    return "".join(f"-G{name}={value!r}\n" for name, value in values.items() if value is not None)


def test_parameters_file_is_read_in_order(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(parameters_text())
    settings, values = records.read_parameters(path)
    assert settings[:3] == ["-GSTEP_S=1e-08", "-GVIN_V=0.02", "-GALPHA1=0.003"]
    assert len(settings) == len(records.PARAMETERS)
    assert values["STAGE_GAIN"] == 9.97476 and values["CM1_V_PER_V"] == 1.99e-4


def test_records_run_with_the_input_at_vref(tmp_path):
    path = tmp_path / "parameters.txt"
    path.write_text(parameters_text())
    settings = records.record_settings(records.read_parameters(path)[0])
    assert [setting for setting in settings if "VIN_V" in setting] == ["-GVIN_V=0.0"]
    assert len(settings) == len(records.PARAMETERS)


def test_the_bench_writes_what_the_records_read(tmp_path):
    import model
    parameters = {name: 1e-3 for name in records.PARAMETERS if name not in ("STEP_S", "VIN_V")}
    model.write_parameters(tmp_path / "parameters.txt", parameters)
    settings, values = records.read_parameters(tmp_path / "parameters.txt")
    assert settings == model.verilator_settings(parameters)
    assert values["STEP_S"] == model.STEP_S


@pytest.mark.parametrize("text, message", [
    (parameters_text(CM2_V_PER_V=None), "lacks CM2_V_PER_V"),
    (parameters_text() + "-GALPHA1=0.1\n", "set twice"),
    (parameters_text() + "ALPHA1 = 0.1\n", "not a -GNAME=value"),
    (parameters_text(ALPHA2="0.2x"), "not a number"),
    (parameters_text(ALPHA2=float("nan")), "ALPHA2 is nan"),
    (parameters_text() + "-GWIDTH_UM=3.0\n", "not a parameter"),
    ("", "lacks STEP_S"),
])
def test_garbled_parameters_fail(tmp_path, text, message):
    path = tmp_path / "parameters.txt"
    path.write_text(text)
    with pytest.raises(RecordError, match=message):
        records.read_parameters(path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(RecordError, match="signoff sim"):
        records.read_parameters(tmp_path / "parameters.txt")


def test_testbench_takes_every_parameter_with_the_model_defaults():
    pattern = r"parameter real (\w+)\s*=\s*([^,\s)]+)"
    model_defaults = dict(re.findall(pattern, (ROOT / "model" / "yerzo_model.sv").read_text()))
    bench = dict(re.findall(pattern, (ROOT / "tb" / "yerzo_model_records_tb.sv").read_text()))
    assert set(records.PARAMETERS) <= set(bench)
    shared = set(model_defaults) & set(bench) - {"VIN_V", "CM_AMPLITUDE_V"}
    assert len(shared) > 20
    assert {name: bench[name] for name in shared} == {name: model_defaults[name] for name in shared}
    assert float(bench["VIN_V"]) == 0.0


# CORRELATION AND CMRR

def test_phasor_of_a_known_sine_over_whole_periods():
    interval, frequency = 2e-6, 23.0
    time = interval * np.arange(30_000)
    values = 1.2e-4 + 3e-7 * np.sin(2 * math.pi * frequency * time + 0.4) + 5e-5 * np.cos(2 * math.pi * 5e5 * time)
    found = records.phasor(values, interval, frequency)
    assert abs(found) == pytest.approx(3e-7, rel=1e-6)
    assert found == pytest.approx(3e-7 * np.exp(1j * (0.4 - math.pi / 2)), rel=1e-6)


def test_phasors_keep_their_phase_so_a_difference_is_right():
    interval, frequency = 1e-8, 1e6
    time = interval * np.arange(1000)
    first = 2e-3 * np.cos(2 * math.pi * frequency * time)
    second = -2e-3 * np.cos(2 * math.pi * frequency * time)
    same = records.phasor(first, interval, frequency) - records.phasor(first, interval, frequency)
    opposite = records.phasor(first, interval, frequency) - records.phasor(second, interval, frequency)
    assert abs(same) < 1e-15
    assert abs(opposite) == pytest.approx(4e-3, rel=1e-9)


def test_phasor_without_a_whole_period_fails():
    with pytest.raises(RecordError, match="no whole period"):
        records.phasor(np.zeros(999), 1e-6, 1e3)
    with pytest.raises(RecordError):
        records.phasor(np.zeros(100), 0.0, 1e3)


def test_cmrr_of_known_ratios():
    assert records.cmrr_db(0.5, 0.5e-6) == pytest.approx(120.0)
    assert records.cmrr_db(0.5, 1e-6) == pytest.approx(120.0 - 6.0206, abs=1e-4)
    assert records.cmrr_db(1.0, 3.5e-6) == pytest.approx(109.12, abs=0.01)


@pytest.mark.parametrize("error", [0.0, -1e-6, float("nan"), float("inf")])
def test_cmrr_without_an_error_fails(error):
    with pytest.raises(RecordError):
        records.cmrr_db(0.5, error)


# RIPPLE

def test_ripple_lines_of_known_harmonics():
    interval, clock = 1e-8, 5e5
    time = interval * np.arange(64 * 200)
    values = (3e-4 + 4e-5 * np.cos(2 * math.pi * clock * time) - 1e-5 * np.sin(2 * math.pi * 3 * clock * time + 1.0)
              + 2e-6 * np.sin(2 * math.pi * clock * 65 / 64 * time))  # the next bin up, which must stay out
    lines = records.ripple_lines(values, interval, clock, 4)
    assert lines == pytest.approx([4e-5, 0.0, 1e-5, 0.0], abs=1e-12)


def test_ripple_over_part_of_a_period_or_too_few_fails():
    with pytest.raises(RecordError, match="whole number"):
        records.ripple_lines(np.zeros(64 * 200 + 50), 1e-8, 5e5, 4)
    with pytest.raises(RecordError, match="at least 64"):
        records.ripple_lines(np.zeros(63 * 200), 1e-8, 5e5, 4)


# RECORD FILES

def write_record(path, values, **header):
    fields = dict(range="fast", frequency_hz=1e6, amplitude_v=0.5, cm1_v_per_v=0.0, cm2_v_per_v=0.0, clock_hz=5e5,
                  interval_s=1e-8, periods=10, ready=1)
    fields.update(header)
    text = "# " + " ".join(f"{name}={value}" for name, value in fields.items()) + "\n"
    text += "".join(f"{value:.12e}\n" for value in values) + f"# samples={len(values)}\n"
    path.write_text(text)


def test_record_is_read_back(tmp_path):
    write_record(tmp_path / "record.txt", [1.0, 2.0, 3.0], frequency_hz=23)
    header, values = records.read_record(tmp_path / "record.txt")
    assert header["range"] == "fast" and header["frequency_hz"] == 23.0 and header["interval_s"] == 1e-8
    assert list(values) == [1.0, 2.0, 3.0]


def test_bad_records_fail(tmp_path):
    path = tmp_path / "record.txt"
    with pytest.raises(RecordError, match="no record"):
        records.read_record(path)
    write_record(path, [1.0, 2.0], ready=0)
    with pytest.raises(RecordError, match="READY"):
        records.read_record(path)
    write_record(path, [1.0, 2.0])
    path.write_text(path.read_text().replace("# samples=2\n", ""))
    with pytest.raises(RecordError, match="sample count"):
        records.read_record(path)
    write_record(path, [1.0, 2.0])
    path.write_text(path.read_text().replace("# samples=2", "# samples=3"))
    with pytest.raises(RecordError, match="counts 3"):
        records.read_record(path)
    write_record(path, [1.0, 2.0])
    path.write_text(path.read_text().replace("2.000", "2,000"))
    with pytest.raises(RecordError):
        records.read_record(path)
    write_record(path, [1.0, 2.0])
    path.write_text(path.read_text().replace(" interval_s=1e-08", ""))
    with pytest.raises(RecordError, match="lacks interval_s"):
        records.read_record(path)


def records_folder(folder, total, stage, gain):
    """Records whose OUT errors at each frequency are total and stage, input-referred, as phasors."""
    interval = 1e-8
    for range_name in records.RANGES:
        for index in range(records.FREQUENCIES):
            frequency = 1e6 / (index + 1)
            time = interval * np.arange(round(1.5 / (frequency * interval)))
            for prefix, error in (("cmrr", total), ("follow", stage)):
                values = 1e-4 + gain * abs(error) * np.cos(2 * math.pi * frequency * time + np.angle(error))
                write_record(folder / f"{prefix}_{range_name}_{index:02d}.txt", values, range=range_name,
                             frequency_hz=frequency)
        clock = 5e5 if range_name == "fast" else 1e5
        time = interval * np.arange(round(64 / (clock * interval)))
        write_record(folder / f"ripple_{range_name}.txt", 1e-4 + gain * 3e-6 * np.sin(2 * math.pi * clock * time),
                     range=range_name, frequency_hz=0, amplitude_v=0, clock_hz=clock, periods=64)


def test_tables_refer_to_the_input_and_split_the_terms(tmp_path):
    gain = 9.97476
    records_folder(tmp_path, total=1e-6 * np.exp(0.3j), stage=1.5e-6 * np.exp(0.3j), gain=gain)
    rows = records.cmrr_rows(tmp_path, gain)
    assert len(rows) == 2 * records.FREQUENCIES
    for row in rows:
        assert row["cmrr_db"] == pytest.approx(20 * math.log10(0.5 / 1e-6), abs=1e-6)
        assert row["follow_db"] == pytest.approx(20 * math.log10(0.5 / 1.5e-6), abs=1e-6)
        assert row["own_db"] == pytest.approx(20 * math.log10(0.5 / 0.5e-6), abs=1e-6)
    ripple = records.ripple_rows(tmp_path, gain)
    assert [row["range"] for row in ripple] == ["fast", "lp"]
    for row in ripple:
        assert row["lines_uv"][0] == pytest.approx(3.0, rel=1e-9)
        assert max(row["lines_uv"][1:]) < 1e-9
        assert row["mean_uv"] == pytest.approx(1e-4 / gain * 1e6, rel=1e-9)


def test_tables_with_a_missing_record_fail(tmp_path):
    records_folder(tmp_path, total=1e-6, stage=2e-6, gain=10.0)
    (tmp_path / "follow_lp_07.txt").unlink()
    with pytest.raises(RecordError, match="follow_lp_07"):
        records.cmrr_rows(tmp_path, 10.0)
    with pytest.raises(RecordError, match="gain"):
        records.ripple_rows(tmp_path, 0.0)


# THE TESTBENCH UNDER VERILATOR

def test_testbench_records_the_stage_and_the_terms_at_one_megahertz(tmp_path):
    """At 1 MHz the null loop has little left, so each part follows the stage's one pole."""
    gain, feedback, tau, cm1 = 9.975, 0.1000, 0.2e-6, 2e-4
    command = ["verilator", "--binary", "--timing", "-j", "1", "-Wall", "--top-module", records.TESTBENCH,
               "--Mdir", str(tmp_path / "build"), f"-GCM1_V_PER_V={cm1}", "-GFIRST=14", "-GLAST=14",
               "-GWITH_RIPPLE=0", *map(str, records.SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-2000:]
    done = subprocess.run([str(tmp_path / "build" / f"V{records.TESTBENCH}")], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr

    header, total = records.read_record(tmp_path / "cmrr_fast_14.txt")
    _, stage = records.read_record(tmp_path / "follow_fast_14.txt")
    assert header["frequency_hz"] == 1e6 and header["amplitude_v"] == 0.5
    measured = records.phasor(total, header["interval_s"], 1e6) / gain
    follow = records.phasor(stage, header["interval_s"], 1e6) / gain
    pole = 1 + 2j * math.pi * 1e6 * tau
    expected_follow = 0.5 * abs(((feedback - 1 / gain) * gain - (pole - 1)) / pole) / gain
    expected_own = 0.5 * cm1 / abs(pole)
    assert abs(follow) == pytest.approx(expected_follow, rel=0.1)
    assert abs(measured - follow) == pytest.approx(expected_own, rel=0.1)
