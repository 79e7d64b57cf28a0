#!/usr/bin/env python3
"""Long records of the real-number model with the model bench's parameters: CMRR against frequency and the output ripple's spectrum."""
import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TESTBENCH = "yerzo_model_records_tb"
SOURCES = [ROOT / "tb" / "yerzo_model_records_tb.sv", ROOT / "tb" / "yerzo_model_recorder.sv",
           ROOT / "model" / "yerzo_cosim.sv", ROOT / "model" / "yerzo_model.sv", ROOT / "rtl" / "yerzo_sequencer.sv"]

# What the model bench writes to parameters.txt, each as -GNAME=value.
PARAMETERS = ("STEP_S", "VIN_V", "ALPHA1", "VOS1_V", "STAGE_GAIN", "STAGE_FEEDBACK", "TAU_STAGE_S", "A2_GAIN",
              "ALPHA2", "VOS2_V", "TAU_NULL_A_S", "TAU_NULL_B_S", "STEP_CA_V", "STEP_CB_V", "GAP_CA_V", "GAP_CB_V",
              "RELEASE_CA_V", "BIAS_DELAY_S", "BIAS_TAU_S", "CM1_V_PER_V", "CM2_V_PER_V")

# The testbench's frequencies, split so that the records of a millisecond are not stepped through
# the 100 ms of the lowest ones: (first, last, with the ripple).
FREQUENCIES = 15
GROUPS = {"low": (0, 5, False), "high": (6, 14, True)}
RANGES = ("fast", "lp")
RANGE_TITLES = {"fast": "fast range, CLK 500 kHz", "lp": "low-power range, CLK 100 kHz"}
HARMONICS = 5
PLOTTED_HARMONICS = 20
MIN_RIPPLE_PERIODS = 64
PNG_LIMIT = 60_000

# doc/corner_runs.rst: VREF and the input at 0.5 and 1.5 V move the residual by at most 3.7 uV.
TRANSISTOR_UV_PER_V = 3.7


class RecordError(RuntimeError):
    pass


# PARAMETERS

def read_parameters(path):
    """The -G options of the model bench's parameters.txt, in their order, and their values by name."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no parameters at {path}; run signoff sim signoff/yerzo.toml model --corner tt")
    settings, values = [], {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"-G([A-Z][A-Z0-9_]*)=(\S+)", line.strip())
        if not match:
            raise RecordError(f"{path}:{number}: not a -GNAME=value setting: {line.strip()!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: {name} is {text!r}, not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: {name} is {text}")
        if name in values:
            raise RecordError(f"{path}:{number}: {name} is set twice")
        if name not in PARAMETERS:
            raise RecordError(f"{path}:{number}: {name} is not a parameter that the model bench writes")
        settings.append(line.strip())
        values[name] = value
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    return settings, values


def record_settings(settings):
    """The bench's settings with the input at VREF, as the records run it."""
    return [setting for setting in settings if not setting.startswith("-GVIN_V=")] + ["-GVIN_V=0.0"]


# RECORDS

def read_record(path):
    """A record's header as a dict of numbers (the range as text) and its samples."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("# "):
        raise RecordError(f"{path}: no header")
    header = {}
    for pair in lines[0][2:].split():
        name, _, text = pair.partition("=")
        try:
            header[name] = text if name == "range" else float(text)
        except ValueError:
            raise RecordError(f"{path}: header {pair!r} is not a number") from None
    for name in ("range", "frequency_hz", "amplitude_v", "clock_hz", "interval_s", "periods", "ready"):
        if name not in header:
            raise RecordError(f"{path}: the header lacks {name}")
    if header["ready"] != 1:
        raise RecordError(f"{path}: READY was low when the record began, so the model had not woken")
    trailer = re.fullmatch(r"# samples=(\d+)", lines[-1])
    if not trailer:
        raise RecordError(f"{path}: the record ends without its sample count")
    try:
        values = np.array([float(line) for line in lines[1:-1]])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if len(values) != int(trailer[1]):
        raise RecordError(f"{path}: {len(values)} samples, but the record counts {trailer[1]}")
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path}: a sample is not finite")
    return header, values


def phasor(values, interval_s, frequency_hz):
    """The peak phasor of the samples at the frequency, over the most whole periods that they hold.

    The fit takes a cosine, a sine and a constant by least squares, which is the correlation over
    whole periods, with the remainder of a sample at the end and the mean taken out exactly.
    """
    if not (interval_s > 0 and frequency_hz > 0):
        raise RecordError(f"no phasor at {frequency_hz} Hz from samples {interval_s} s apart")
    periods = math.floor(len(values) * interval_s * frequency_hz + 1e-9)
    count = round(periods / (frequency_hz * interval_s))
    if periods < 1 or count < 8:
        raise RecordError(f"{len(values)} samples {interval_s:g} s apart hold no whole period of {frequency_hz:g} Hz")
    angle = 2 * math.pi * frequency_hz * interval_s * np.arange(count)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(count)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, np.asarray(values[:count], dtype=float), rcond=None)
    return complex(cosine, -sine)


def cmrr_db(amplitude_v, error_v):
    """The common-mode amplitude over the input-referred error at its frequency, in dB."""
    if not (amplitude_v > 0 and error_v > 0 and math.isfinite(error_v)):
        raise RecordError(f"no CMRR from {amplitude_v} V of common mode and {error_v} V of error")
    return 20 * math.log10(amplitude_v / error_v)


def ripple_lines(values, interval_s, clock_hz, harmonics, min_periods=MIN_RIPPLE_PERIODS):
    """The peak amplitude of the first harmonics of the clock in the samples less their mean."""
    periods = len(values) * interval_s * clock_hz
    if abs(periods - round(periods)) > 1e-6 or round(periods) < min_periods:
        raise RecordError(f"{len(values)} samples {interval_s:g} s apart hold {periods:g} periods of the clock, "
                          f"not a whole number of at least {min_periods}")
    periods = round(periods)
    if (harmonics + 1) * periods > len(values) // 2:
        raise RecordError(f"samples {interval_s:g} s apart resolve no harmonic {harmonics} of {clock_hz:g} Hz")
    spectrum = np.fft.rfft(np.asarray(values, dtype=float) - np.mean(values))
    return [2 * abs(spectrum[k * periods]) / len(values) for k in range(1, harmonics + 1)]


# TABLES

def cmrr_rows(folder, gain):
    """For each range and frequency, the common mode's CMRR as recorded, the stage's following of
    VREF (both terms at zero) and the amplifiers' terms, which are the difference of the two."""
    if not gain > 0:
        raise RecordError(f"the stage's gain is {gain}")
    rows = []
    for range_name in RANGES:
        for index in range(FREQUENCIES):
            measured, values = read_record(folder / f"cmrr_{range_name}_{index:02d}.txt")
            follow, follow_values = read_record(folder / f"follow_{range_name}_{index:02d}.txt")
            for name in ("range", "frequency_hz", "amplitude_v", "interval_s"):
                if measured[name] != follow[name]:
                    raise RecordError(f"{range_name} record {index}: the two records differ in {name}")
            frequency, amplitude = measured["frequency_hz"], measured["amplitude_v"]
            total = phasor(values, measured["interval_s"], frequency) / gain
            stage = phasor(follow_values, follow["interval_s"], frequency) / gain
            rows.append({"range": range_name, "frequency_hz": frequency, "amplitude_v": amplitude,
                         "cmrr_db": cmrr_db(amplitude, abs(total)), "follow_db": cmrr_db(amplitude, abs(stage)),
                         "own_db": cmrr_db(amplitude, abs(total - stage))})
    return rows


def ripple_rows(folder, gain):
    """The clock line and its harmonics, input-referred, in each range."""
    if not gain > 0:
        raise RecordError(f"the stage's gain is {gain}")
    rows = []
    for range_name in RANGES:
        header, values = read_record(folder / f"ripple_{range_name}.txt")
        lines = ripple_lines(values, header["interval_s"], header["clock_hz"], PLOTTED_HARMONICS)
        rows.append({"range": range_name, "clock_hz": header["clock_hz"], "mean_uv": np.mean(values) / gain * 1e6,
                     "rms_uv": np.std(values) / gain * 1e6, "lines_uv": [line / gain * 1e6 for line in lines]})
    return rows


def rst_table(head, rows):
    widths = [max(len(cell) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(head), rule, *map(line, rows), rule]) + "\n"


def frequency_text(hertz):
    return f"{hertz / 1e6:g} MHz" if hertz >= 1e6 else f"{hertz / 1e3:g} kHz" if hertz >= 1e3 else f"{hertz:g} Hz"


def cmrr_table(rows):
    by_key = {(row["range"], row["frequency_hz"]): row for row in rows}
    frequencies = sorted({row["frequency_hz"] for row in rows})
    head = ["Frequency", "Fast (dB)", "Fast CM1, CM2 (dB)", "Fast stage (dB)", "LP (dB)", "LP CM1, CM2 (dB)", "LP stage (dB)"]
    body = []
    for frequency in frequencies:
        cells = [frequency_text(frequency)]
        for range_name in RANGES:
            row = by_key[(range_name, frequency)]
            cells += [f"{row['cmrr_db']:.1f}", f"{row['own_db']:.1f}", f"{row['follow_db']:.1f}"]
        body.append(cells)
    return rst_table(head, body)


def ripple_table(rows):
    head = ["Range", "Clock"] + [f"{'Clock' if k == 1 else f'{k}x'} (uV)" for k in range(1, HARMONICS + 1)] + ["RMS (uV)"]
    body = [[row["range"], frequency_text(row["clock_hz"])] + [f"{line:.3f}" for line in row["lines_uv"][:HARMONICS]]
            + [f"{row['rms_uv']:.3f}"] for row in rows]
    return rst_table(head, body)


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot().close(figure)
    if path.stat().st_size >= PNG_LIMIT:
        raise RecordError(f"{path} is {path.stat().st_size} bytes, over {PNG_LIMIT}")


def plot_cmrr(rows, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    colours = {"fast": "tab:blue", "lp": "tab:orange"}
    for range_name in RANGES:
        chosen = [row for row in rows if row["range"] == range_name]
        frequencies = [row["frequency_hz"] for row in chosen]
        axes.semilogx(frequencies, [row["cmrr_db"] for row in chosen], "o-", color=colours[range_name], ms=3,
                      label=f"{RANGE_TITLES[range_name]}")
        axes.semilogx(frequencies, [row["own_db"] for row in chosen], "s--", color=colours[range_name], ms=2.5, lw=0.9,
                      label="CM1 and CM2 alone")
        clock = 500e3 if range_name == "fast" else 100e3
        axes.axvline(clock, color=colours[range_name], lw=0.6, ls=":")
    transistor = cmrr_db(1.0, TRANSISTOR_UV_PER_V * 1e-6)
    axes.plot([10, 100], [transistor] * 2, color="black", lw=1.5)
    axes.annotate(f"transistors, DC, at least {transistor:.0f} dB", (11, transistor - 7), fontsize=7)
    axes.set_xlabel("common-mode frequency (Hz)", fontsize=8)
    axes.set_ylabel("CMRR (dB)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="major", lw=0.4)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, path)


def plot_ripple(rows, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=90)
    offsets = {"fast": 0.97, "lp": 1.03}
    for row, colour in zip(rows, ("tab:blue", "tab:orange")):
        frequencies = [k * row["clock_hz"] * offsets[row["range"]] for k in range(1, len(row["lines_uv"]) + 1)]
        axes.vlines(frequencies, 1e-3, row["lines_uv"], color=colour, lw=1.6, label=RANGE_TITLES[row["range"]])
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_ylim(1e-3, 10)
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("OUT less VREF over G, peak (uV)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="major", lw=0.4)
    axes.legend(fontsize=7)
    save(figure, path)


# BUILD AND RUN

def execute(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / log).write_text(" ".join(map(str, command)) + "\n" + done.stdout + done.stderr)
    if done.returncode or "%Error" in done.stdout + done.stderr:
        raise RecordError(f"{command[0]} failed; see {folder / log}")


def build_and_run(folder, settings, group):
    """One group of records, built and run in folder/group; the records are moved into folder."""
    first, last, ripple = GROUPS[group]
    work = (folder / group).resolve()
    work.mkdir(parents=True, exist_ok=True)
    execute(["verilator", "--binary", "--timing", "-j", "1", "-Wall", "--top-module", TESTBENCH, "--Mdir", "build",
             *settings, f"-GFIRST={first}", f"-GLAST={last}", f"-GWITH_RIPPLE={int(ripple)}", *map(str, SOURCES)],
            work, "build.log")
    execute([str(work / "build" / f"V{TESTBENCH}")], work, "run.log")
    for record in work.glob("*.txt"):
        record.replace(folder / record.name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.txt from the model bench's run folder")
    parser.add_argument("--out", default="build/model_records", help="folder for the builds, records and tables")
    parser.add_argument("--plots", help="folder for model_cmrr.png and model_ripple.png")
    parser.add_argument("--reuse", action="store_true", help="tabulate the records already in --out")
    args = parser.parse_args()
    folder = Path(args.out)
    try:
        settings, values = read_parameters(args.parameters)
        if not args.reuse:
            for stale in folder.glob("*.txt"):
                stale.unlink()
            folder.mkdir(parents=True, exist_ok=True)
            with ThreadPoolExecutor(max_workers=len(GROUPS)) as pool:
                for job in [pool.submit(build_and_run, folder, record_settings(settings), group) for group in GROUPS]:
                    job.result()
        gain = values["STAGE_GAIN"]
        cmrr, ripple = cmrr_rows(folder, gain), ripple_rows(folder, gain)
        text = (f"Parameters: {Path(args.parameters).resolve()}\n\nCMRR, common mode {cmrr[0]['amplitude_v']:g} V peak\n\n"
                + cmrr_table(cmrr) + "\nRipple at OUT over the stage's gain, peak\n\n" + ripple_table(ripple))
        lowest = min(row["frequency_hz"] for row in cmrr)
        floor = {row["range"]: row["cmrr_db"] for row in cmrr if row["frequency_hz"] == lowest}
        text += (f"\nAt {frequency_text(lowest)}: fast {floor['fast']:.1f} dB, "
                 f"low-power {floor['lp']:.1f} dB; transistors at least {cmrr_db(1.0, TRANSISTOR_UV_PER_V * 1e-6):.1f} dB "
                 f"({TRANSISTOR_UV_PER_V} uV over 1 V)\n")
        (folder / "records.rst").write_text(text)
        print(text, end="")
        if args.plots:
            plots = Path(args.plots)
            plot_cmrr(cmrr, plots / "model_cmrr.png")
            plot_ripple(ripple, plots / "model_ripple.png")
    except (RecordError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
