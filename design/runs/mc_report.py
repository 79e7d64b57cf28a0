#!/usr/bin/env python3
"""Offset statistics of the mismatch runs in each range: an RST table and a histogram of the residual."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from measure import offset_stats, runs  # noqa: E402

RANGES = {"fast": "offset_nulls_fast", "lp": "offset_nulls_lp"}
NAMES = [name for name, _ in offset_stats.QUANTITIES] + ["alpha1", "alpha2"]
PNG_LIMIT = 60_000


def collect(folder, corner, count, ranges=tuple(RANGES)):
    samples, times = [], []
    for range_name in ranges:
        bench = RANGES[range_name]
        for number in range(1, count + 1):
            run = folder / "spec" / bench / runs.folder_name(corner, sample=number)
            try:
                samples.append(offset_stats.Sample(range_name, number, runs.figures(run, NAMES)))
                times.append(runs.seconds(run))
            except runs.RunError as error:
                samples.append(offset_stats.Sample(range_name, number, None, str(error)))
    return samples, times


def histogram(samples, path, limit, ranges=tuple(RANGES)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    # Each range gets its own axis, because the spread is a few uV against a 100 uV limit.
    figure, panels = plt.subplots(1, len(ranges), figsize=(3 * len(ranges), 2.4), dpi=90, squeeze=False)
    panels = panels[0]
    for axes, range_name in zip(panels, ranges):
        values = np.array([sample.figures[offset_stats.RESIDUAL] for sample in samples if sample.range_name == range_name])
        spread = max(values.max() - values.min(), 2.0)
        edges = np.linspace(values.min() - 0.1 * spread, values.max() + 0.1 * spread, 13)
        axes.hist(values, bins=edges, color="tab:blue" if range_name == "fast" else "tab:orange")
        axes.set_title(f"{range_name} range, {len(values)} samples, mean {values.mean():.1f} uV", fontsize=8)
        axes.set_xlabel(f"residual offset (uV), limit +-{limit:g}", fontsize=8)
        axes.tick_params(labelsize=7)
    panels[0].set_ylabel("samples", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    if path.stat().st_size >= PNG_LIMIT:
        raise offset_stats.StatsError(f"{path} is {path.stat().st_size} bytes, over {PNG_LIMIT}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the target's folder; signoff sim wrote its runs under runs/")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ranges", default=",".join(RANGES), help="ranges to report, with commas")
    args = parser.parse_args()
    folder = Path(args.folder)
    table, picture = folder / "offset_mc.rst", folder / "residual_histogram.png"
    for stale in (table, picture):
        stale.unlink(missing_ok=True)
    ranges = args.ranges.split(",")
    if not ranges or any(name not in RANGES for name in ranges):
        print(f"--ranges takes {', '.join(RANGES)}")
        return 1
    samples, times = collect(folder / "runs", args.corner, args.samples, ranges)
    good = [sample for sample in samples if sample.figures]
    alphas = {name: [sample.figures[name] for sample in good] for name in ("alpha1", "alpha2")}
    about = (f"{args.samples} mismatch samples in each range at {args.corner}, signoff's own seeds 1 to {args.samples}. "
             "A1's raw offset is OUT less VREF over the gain of 10 before PHR release. A2's is N2 less VNR, "
             "averaged with the residual over the 20 clock periods after the null settles, times alpha2, "
             "the gm of A2's null pair over that of its input pair. The A1 check is the "
             "residual less alpha1 times N1 less VNR, taken the same way. The drawn core's devices carry "
             "no names to probe, so both ratios are the block benches' figures at tt (main_amp_ac and "
             "null_amp_ac), typed into the decks.")
    if good:
        about += " " + ", ".join(f"{name} {min(values):.3f} to {max(values):.3f}" for name, values in alphas.items()) + "."
    try:
        text, missed = offset_stats.rst_table(samples, ranges, about)
    except offset_stats.StatsError as error:
        print(f"no table: {error}")
        return 1
    table.write_text(text)
    print(text, end="")
    if times:
        print(f"run time: {min(times):.0f} to {max(times):.0f} s")
    try:
        histogram(samples, picture, offset_stats.LIMIT_UV, ranges)
    except offset_stats.StatsError as error:
        print(f"no histogram: {error}")
        return 1
    print(f"wrote {table} and {picture} ({picture.stat().st_size} bytes)")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
