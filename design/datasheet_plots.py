#!/usr/bin/env python3
"""Typical curves of the datasheet, drawn from the runs that signoff and the make targets leave in build/."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import runs, wake  # noqa: E402

PNG_LIMIT = 60_000
RANGES = {"fast": "fast range", "lp": "low-power range"}
CORNERS = ("tt", "ss_cold", "ff_hot")


class PlotError(ValueError):
    pass


def figure(width=6.0, height=2.6):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7})
    return plt, *plt.subplots(1, 1, figsize=(width, height), dpi=100)


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    if path.stat().st_size >= PNG_LIMIT:
        raise PlotError(f"{path} is {path.stat().st_size} bytes, over {PNG_LIMIT}")


# WAKE-UP
def wake_plot(record, path):
    time, out, vref, ready, pd, clk = wake.load(record)
    figures = wake.measure(time, out, vref, ready, pd, clk, final_periods=3)
    t_pd = wake.crossings(time, pd, 0.5 * pd.max(), rising=False)[0]
    bounds, _ = wake.clock_periods(time, clk, t_pd, 3)
    signal = out - vref
    means = np.diff(wake.integral(time, signal, bounds)) / np.diff(bounds)
    final = figures["signal_final_mv"] * 1e-3

    plt, fig, axes = figure()
    axes.plot((time - t_pd) * 1e6, signal * 1e3, lw=0.6, color="tab:blue", label="OUT less VREF")
    axes.step((bounds[1:] - t_pd) * 1e6, means * 1e3, where="pre", lw=1.0, color="black",
              label="mean of each clock period")
    axes.axhspan((final - wake.BAND * final) * 1e3, (final + wake.BAND * final) * 1e3, color="tab:green",
                 alpha=0.3, label="0.1% band")
    axes.set_ylim(final * 1e3 - 20, final * 1e3 + 20)
    axes.set_xlabel("time from PD falling (us)")
    axes.set_ylabel("OUT less VREF (mV)")
    ready_axes = axes.twinx()
    ready_axes.plot((time - t_pd) * 1e6, ready, lw=0.8, color="tab:red", label="READY")
    ready_axes.set_ylabel("READY (V)")
    ready_axes.set_ylim(-0.1, 4)
    axes.axvline(figures["t_settle_us"], color="tab:green", lw=0.8, ls="--")
    axes.set_title(f"wake_fast: settled {figures['t_settle_us']:.2f} us, READY {figures['t_ready_us']:.2f} us")
    axes.legend(loc="lower right", fontsize=6)
    save(plt, fig, path)
    return figures


# LOOP GAIN
def loop_plot(record, path):
    data = np.loadtxt(record, ndmin=2)
    if data.shape[1] != 4 or data.shape[0] < 10:
        raise PlotError(f"{record} is not a loop_fast record of frequency, gain and phase")
    frequency, gain_db, phase_deg = data[:, 0], data[:, 1], data[:, 3]
    crossing = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if crossing.size == 0:
        raise PlotError(f"{record}: the loop gain never falls through 0 dB")
    k = crossing[0]
    f_unity = np.interp(0, [gain_db[k + 1], gain_db[k]], [frequency[k + 1], frequency[k]])
    margin = 180 + np.interp(f_unity, frequency[k:k + 2], phase_deg[k:k + 2])

    plt, fig, axes = figure()
    axes.semilogx(frequency, gain_db, color="tab:blue")
    axes.set_ylabel("loop gain (dB)", color="tab:blue")
    axes.set_xlabel("frequency (Hz)")
    axes.axhline(0, color="gray", lw=0.5)
    phase_axes = axes.twinx()
    phase_axes.semilogx(frequency, phase_deg, color="tab:orange")
    phase_axes.set_ylabel("phase (deg)", color="tab:orange")
    axes.set_title(f"loop_fast at tt, extracted core: unity gain {f_unity / 1e6:.2f} MHz, margin {margin:.1f} deg")
    save(plt, fig, path)
    return f_unity, margin


# NULL-LOOP MARGIN AGAINST NOISE GAIN
def null_loop_plot(folder, gains, path):
    plt, fig, axes = figure()
    for range_name, label in RANGES.items():
        for corner in CORNERS:
            points = []
            for gain in gains:
                run = Path(folder) / "spec" / f"nullloop_gain_{range_name}" / runs.folder_name(corner, [("noise_gain", str(float(gain)))])
                found = runs.figures(run, ["noise_gain", "pm_deg"])
                points.append((found["noise_gain"], found["pm_deg"]))
            points = np.array(points)
            axes.semilogx(points[:, 0], points[:, 1], marker="o", ms=2,
                          ls="-" if range_name == "fast" else "--", label=f"{label}, {corner}")
    axes.axhline(55, color="gray", lw=0.5)
    axes.set_xlabel("noise gain of the stage")
    axes.set_ylabel("null-loop phase margin (deg)")
    axes.set_title("null loop through N1 and CB, phase B frozen, extracted core")
    axes.legend(fontsize=5, ncol=2)
    save(plt, fig, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/yerzo", help="a signoff run's folder")
    parser.add_argument("--null-loop-gains", default="build/null_loop_gains/runs")
    parser.add_argument("--keep-null-loop", action="store_true",
                        help="leave datasheet_null_loop.png as it is, when make null-loop-gains was not rerun")
    parser.add_argument("--gains", default="1,2,5,10,20,30,50,100")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    spec, out = ROOT / args.signoff / "spec", ROOT / args.out
    try:
        settled = wake_plot(spec / "wake_fast" / "tt_sample_1" / "wake.txt", out / "datasheet_wake.png")
        print("wake_fast tt sample 1: " + ", ".join(f"{name} {value:.4g}" for name, value in settled.items()))
        f_unity, margin = loop_plot(spec / "loop_fast" / "tt" / "loop.txt", out / "datasheet_loop.png")
        print(f"loop_fast tt: unity gain {f_unity / 1e6:.4g} MHz, margin {margin:.4g} deg")
        if args.keep_null_loop:
            print("datasheet_null_loop.png left as it is")
        else:
            null_loop_plot(ROOT / args.null_loop_gains, args.gains.split(","), out / "datasheet_null_loop.png")
    except (PlotError, wake.RecordError, runs.RunError, OSError, ValueError) as error:
        print(f"datasheet plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
