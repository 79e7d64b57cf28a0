#!/usr/bin/env python3
"""Wake-up timing from a wake bench's record: settling to 0.1%, READY rising, and their difference.

The record is ngspice wrdata output with three pairs of columns: time and v(out), time and
v(ready), time and v(pd). Times are printed in microseconds from PD falling.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

BAND = 1e-3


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
    if data.shape[0] < 10 or data.shape[1] != 6:
        raise RecordError(f"record {path} has shape {data.shape}, expected 6 columns and many rows")
    time = data[:, 0]
    if not (np.array_equal(time, data[:, 2]) and np.array_equal(time, data[:, 4])):
        raise RecordError("the three signals are not on one time axis")
    if np.any(np.diff(time) <= 0):
        raise RecordError("time does not increase")
    if not np.all(np.isfinite(data)):
        raise RecordError("record holds a value that is not finite")
    return time, data[:, 1], data[:, 3], data[:, 5]


def crossing(time, signal, level, rising, after=None):
    """Time of the first crossing of level in the given sense, interpolated."""
    above = signal > level
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])
    if after is not None:
        edges = edges[time[edges + 1] > after]
    if edges.size == 0:
        return None
    k = edges[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def settling(time, out, start, final_window):
    """Last time after start that out lies outside BAND of its final value."""
    if time[-1] - final_window <= start:
        raise RecordError("record ends before the final window starts")
    tail = time >= time[-1] - final_window
    final = np.mean(out[tail])
    band = BAND * abs(final)
    if band == 0:
        raise RecordError("final output is zero, so 0.1% of it is no band")
    window = time >= start
    outside = np.flatnonzero(window & (np.abs(out - final) > band))
    if outside.size == 0:
        return start, final
    k = outside[-1]
    if time[k] >= time[-1] - final_window:
        raise RecordError(f"output still outside the band at {time[k] * 1e6:.3f} us, inside the final window")
    # interpolate the return into the band between samples k and k+1
    error_k, error_next = abs(out[k] - final), abs(out[k + 1] - final)
    fraction = (error_k - band) / (error_k - error_next) if error_k != error_next else 0.0
    return time[k] + fraction * (time[k + 1] - time[k]), final


def measure(time, out, ready, pd, final_window):
    pd_high = np.max(pd)
    ready_high = np.max(ready)
    if pd_high <= 0:
        raise RecordError("PD never rises above 0 V")
    t_pd = crossing(time, pd, 0.5 * pd_high, rising=False)
    if t_pd is None:
        raise RecordError("PD never falls")
    if ready_high <= 0.5 * pd_high:
        raise RecordError("READY never rises")
    t_ready = crossing(time, ready, 0.5 * ready_high, rising=True, after=t_pd)
    if t_ready is None:
        raise RecordError("READY never rises after PD falls")
    t_settled, final = settling(time, out, t_pd, final_window)
    return {
        "t_settle_us": (t_settled - t_pd) * 1e6,
        "t_ready_us": (t_ready - t_pd) * 1e6,
        "ready_margin_us": (t_ready - t_settled) * 1e6,
        "out_final_v": final,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", nargs="?", help="wrdata file (default $SIGNOFF_DIR/wake.txt)")
    parser.add_argument("--final-window-us", type=float, required=True,
                        help="length of the record's end over which the final output is averaged")
    args = parser.parse_args(argv)
    record = args.record or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.txt")
    try:
        figures = measure(*load(record), final_window=args.final_window_us * 1e-6)
    except RecordError as error:
        print(f"wake measurement failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
