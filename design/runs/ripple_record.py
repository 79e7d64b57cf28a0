#!/usr/bin/env python3
"""Output ripple at the clock's harmonics, input-referred: the transistor records of ripple_fast and ripple_lp beside the model's."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402
from measure import runs  # noqa: E402
from records import RecordError  # noqa: E402

BENCHES = {"fast": "ripple_fast", "lp": "ripple_lp"}
FIGURES = ("vos_uv", "ripple_from_us", "ripple_to_us", "clock_period_us")
STAGE_GAIN = 10  # Rf over Rg plus one, the offset decks' divisor
SAMPLES_PER_PERIOD = 200
MIN_PERIODS = 20
# ngspice keeps about seven digits of a measure, so the deck's mean of OUT near 1 V is good to
# about 0.3 uV at OUT (ripple_lp at tt: +3.4000 against the record's +3.4258 uV at the input).
MEAN_TOLERANCE_UV = 0.05
RECORD_FILE = "ripple.txt"


# TRANSISTOR RECORD

def read_record(path):
    """Time and OUT less VREF from the two columns that ngspice's wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path} is not numeric: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 2:
        raise RecordError(f"{path} has shape {data.shape}, not two columns of many rows")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path} holds a value that is not finite")
    time, values = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return time, values


def resample(time, values, start, stop, count):
    """The means of the piecewise-linear record over count equal cells from start to stop.

    ngspice steps unevenly and crowds its steps at the switch edges, where the spikes are, so
    each cell takes the exact mean of the record over its span rather than a point value. A spike
    narrower than a cell keeps its area, the window's mean is the trapezoidal mean that .meas avg
    gives. The averaging lowers harmonic k by sinc(k / 200) with 200 cells a period, 0.1% at the
    5th harmonic.
    """
    slack = 1e-3 * (stop - start) / count
    if time[0] > start + slack or time[-1] < stop - slack:
        raise RecordError(f"the record spans {time[0]:.6g} to {time[-1]:.6g} s, not the window {start:.6g} to {stop:.6g} s")
    edges = np.linspace(start, stop, count + 1)
    edge_values = np.interp(edges, time, values)
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[:-1] + values[1:]) / 2)))
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, len(time) - 2)
    integral = area[index] + (edges - time[index]) * (values[index] + edge_values) / 2
    return np.diff(integral) / np.diff(edges)


def transistor_row(folder, range_name, harmonics=records.PLOTTED_HARMONICS):
    """The clock's lines and the mean of one run folder's record, input-referred."""
    try:
        figures = runs.figures(folder, FIGURES)
    except runs.RunError as error:
        raise RecordError(str(error)) from None
    start, stop, period = (figures[name] * 1e-6 for name in FIGURES[1:])
    periods = (stop - start) / period if period > 0 else math.nan
    if not (abs(periods - round(periods)) < 1e-9 and round(periods) >= MIN_PERIODS):
        raise RecordError(f"{folder}: {start:g} to {stop:g} s is not a whole number of at least {MIN_PERIODS} "
                          f"periods of {period:g} s")
    periods = round(periods)
    time, values = read_record(Path(folder) / RECORD_FILE)
    samples = resample(time, values, start, stop, periods * SAMPLES_PER_PERIOD)
    mean_uv = np.mean(samples) / STAGE_GAIN * 1e6
    if abs(mean_uv - figures["vos_uv"]) > MEAN_TOLERANCE_UV:
        raise RecordError(f"{folder}: the record's mean is {mean_uv:+.4f} uV at the input, "
                          f"but the deck measured vos_uv = {figures['vos_uv']:+.4f}")
    lines = records.ripple_lines(samples, period / SAMPLES_PER_PERIOD, 1 / period, harmonics, min_periods=MIN_PERIODS)
    return {"range": range_name, "clock_hz": 1 / period, "periods": periods, "mean_uv": mean_uv,
            "lines_uv": [line / STAGE_GAIN * 1e6 for line in lines]}


# TABLE

def ripple_table(model, transistor):
    head = ["Range", "Clock", "Record"] + [f"{'Clock' if k == 1 else f'{k}x'} (uV)" for k in range(1, records.HARMONICS + 1)]
    body = []
    for range_name in records.RANGES:
        for source, rows in (("model", model), ("extracted", transistor)):
            row = next(row for row in rows if row["range"] == range_name)
            body.append([range_name, records.frequency_text(row["clock_hz"]), source]
                        + [f"{line:.3f}" for line in row["lines_uv"][:records.HARMONICS]])
    return records.rst_table(head, body)


# PLOT

def plot(model, transistor, path):
    plt = records.pyplot()
    figure, panels = plt.subplots(1, len(records.RANGES), figsize=(6.4, 2.8), dpi=90, sharey=True)
    lowest = min(line for rows in (model, transistor) for row in rows for line in row["lines_uv"] if line > 0)
    highest = max(line for rows in (model, transistor) for row in rows for line in row["lines_uv"])
    for axes, range_name in zip(panels, records.RANGES):
        for rows, offset, colour, label in ((model, 0.96, "tab:blue", "model"), (transistor, 1.04, "tab:red", "extracted")):
            row = next(row for row in rows if row["range"] == range_name)
            frequencies = [k * row["clock_hz"] * offset for k in range(1, len(row["lines_uv"]) + 1)]
            axes.vlines(frequencies, lowest / 3, row["lines_uv"], color=colour, lw=1.4, label=label)
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_ylim(lowest / 3, highest * 2)
        axes.set_title(records.RANGE_TITLES[range_name], fontsize=8)
        axes.set_xlabel("frequency (Hz)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, which="major", lw=0.4)
    panels[0].set_ylabel("OUT less VREF over G, peak (uV)", fontsize=8)
    panels[0].legend(fontsize=7)
    records.save(figure, Path(path))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the --out folder of signoff sim with ripple_fast and ripple_lp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--model", default="build/model_records", help="the records of make model-records")
    parser.add_argument("--parameters", required=True, help="the model bench's parameters.txt that those records used")
    parser.add_argument("--table", help="file for the table")
    parser.add_argument("--plot", help="file for the picture")
    args = parser.parse_args()
    try:
        gain = records.read_parameters(args.parameters)[1]["STAGE_GAIN"]
        model = records.ripple_rows(Path(args.model), gain)
        transistor = [transistor_row(Path(args.runs) / "spec" / bench / runs.folder_name(args.corner), range_name)
                      for range_name, bench in BENCHES.items()]
        text = (f"Model: {Path(args.model).resolve()}, parameters {Path(args.parameters).resolve()}\n"
                f"Extracted: {Path(args.runs).resolve()}, {args.corner}\n\n"
                "Ripple at OUT over the stage's gain, peak\n\n" + ripple_table(model, transistor) + "\n"
                + "".join(f"Mean over the record, {row['range']}: model {other['mean_uv']:+.3f} uV, "
                          f"extracted {row['mean_uv']:+.3f} uV over {row['periods']} periods\n"
                          for row, other in zip(transistor, model)))
        if args.table:
            Path(args.table).write_text(text)
        print(text, end="")
        if args.plot:
            plot(model, transistor, args.plot)
    except (RecordError, OSError) as error:
        print(f"ripple record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
