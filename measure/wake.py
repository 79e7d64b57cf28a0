#!/usr/bin/env python3
"""Wake-up timing from a wake bench's record: settling of OUT less VREF to 0.1%, READY rising, and their difference.

The record is ngspice wrdata output with five pairs of columns: time and v(out), time and v(vref),
time and v(ready), time and v(pd), time and v(clk). Times are printed in microseconds from PD falling.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

BAND = 1e-3
SIGNALS = ("out", "vref", "ready", "pd", "clk")
PERIOD_SPREAD = 0.01


class RecordError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"record {path} is not numeric: {error}") from None
    columns = 2 * len(SIGNALS)
    if data.shape[0] < 10 or data.shape[1] != columns:
        raise RecordError(f"record {path} has shape {data.shape}, expected {columns} columns and many rows")
    time = data[:, 0]
    if not all(np.array_equal(time, data[:, 2 * k]) for k in range(1, len(SIGNALS))):
        raise RecordError("the signals are not on one time axis")
    if not np.all(np.isfinite(data)):
        raise RecordError("record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time does not increase")
    return (time, *(data[:, 2 * k + 1] for k in range(len(SIGNALS))))


def crossings(time, signal, level, rising):
    """Times of every crossing of level in the given sense, interpolated."""
    above = signal > level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    fraction = (level - signal[edges]) / (signal[edges + 1] - signal[edges])
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def integral(time, signal, at):
    """Trapezoidal integral of signal from the record's start to each time in at."""
    steps = np.diff(time) * (signal[:-1] + signal[1:]) / 2
    running = np.concatenate(([0.0], np.cumsum(steps)))
    k = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    value = np.interp(at, time, signal)
    return running[k] + (at - time[k]) * (signal[k] + value) / 2


def clock_periods(time, clk, t_pd, final_periods):
    """Boundaries of the periods after PD falls, and the clock period.

    Each period runs from one rising CLK edge to the next. The first runs from PD falling to the
    first rising edge after it, and the record's unfinished last period is dropped.
    """
    clk_high = np.max(clk)
    if clk_high <= 0:
        raise RecordError("CLK never rises above 0 V")
    edges = crossings(time, clk, 0.5 * clk_high, rising=True)
    edges = edges[edges > t_pd]
    if edges.size < final_periods + 2:
        raise RecordError(f"only {edges.size} rising CLK edges after PD falls, "
                          f"too few for {final_periods} final periods and one before them")
    widths = np.diff(edges)
    period = np.median(widths)
    if np.any(np.abs(widths - period) > PERIOD_SPREAD * period):
        raise RecordError(f"CLK periods after PD falls range from {widths.min() * 1e6:.4g} "
                          f"to {widths.max() * 1e6:.4g} us")
    return np.concatenate(([t_pd], edges)), period


def settling(time, signal, bounds, final_periods):
    """End of the last period whose mean of signal lies outside BAND of its final level.

    A period's mean is dated at its end, the rising CLK edge that closes it. The final level is the
    mean over the record's last final_periods whole periods, and every one of those must lie inside
    the band too.
    """
    means = np.diff(integral(time, signal, bounds)) / np.diff(bounds)
    final = np.mean(means[-final_periods:])
    band = BAND * abs(final)
    if band == 0:
        raise RecordError("final signal is zero, so 0.1% of it is no band")
    outside = np.flatnonzero(np.abs(means - final) > band)
    if outside.size == 0:
        raise RecordError("every period after PD falls is inside the band, so the record shows no wake-up")
    last = outside[-1]
    if last >= len(means) - final_periods:
        raise RecordError(f"the period ending at {bounds[last + 1] * 1e6:.4g} us is outside the band, "
                          f"inside the final {final_periods}")
    return bounds[last + 1], final


def measure(time, out, vref, ready, pd, clk, final_periods):
    if final_periods < 1:
        raise RecordError("the final level needs at least one period")
    pd_high = np.max(pd)
    if pd_high <= 0:
        raise RecordError("PD never rises above 0 V")
    pd_falls = crossings(time, pd, 0.5 * pd_high, rising=False)
    if pd_falls.size == 0:
        raise RecordError("PD never falls")
    t_pd = pd_falls[0]
    ready_high = np.max(ready)
    if ready_high <= 0.5 * pd_high:
        raise RecordError("READY never rises")
    ready_rises = crossings(time, ready, 0.5 * ready_high, rising=True)
    ready_rises = ready_rises[ready_rises > t_pd]
    if ready_rises.size == 0:
        raise RecordError("READY never rises after PD falls")
    t_ready = ready_rises[0]
    bounds, period = clock_periods(time, clk, t_pd, final_periods)
    t_settled, final = settling(time, out - vref, bounds, final_periods)
    return {
        "t_settle_us": (t_settled - t_pd) * 1e6,
        "t_ready_us": (t_ready - t_pd) * 1e6,
        "ready_margin_us": (t_ready - t_settled) * 1e6,
        "signal_final_mv": final * 1e3,
        "clock_period_us": period * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default $SIGNOFF_DIR/wake.txt)")
    parser.add_argument("--final-periods", type=int, required=True,
                        help="whole clock periods at the record's end over which the final signal is averaged")
    args = parser.parse_args(argv)
    record = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.txt")
    try:
        figures = measure(*load(record), final_periods=args.final_periods)
    except RecordError as error:
        print(f"wake measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
