#!/usr/bin/env python3
"""Offset statistics of the mismatch runs in both ranges: an RST table and a histogram of the residual."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from measure import offset_stats, runs  # noqa: E402

RANGES = {"fast": "offset_nulls_fast", "lp": "offset_nulls_lp"}
NAMES = [name for name, _ in offset_stats.QUANTITIES] + ["alpha1", "alpha2"]
PNG_LIMIT = 60_000


def collect(folder, corner, count):
    samples, times = [], []
    for range_name, bench in RANGES.items():
        for number in range(1, count + 1):
            run = folder / "spec" / bench / runs.folder_name(corner, sample=number)
            try:
                samples.append(offset_stats.Sample(range_name, number, runs.figures(run, NAMES)))
                times.append(runs.seconds(run))
            except runs.RunError as error:
                samples.append(offset_stats.Sample(range_name, number, None, str(error)))
    return samples, times


def histogram(samples, path, limit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 2.6), dpi=90)
    for range_name in RANGES:
        values = [sample.figures[offset_stats.RESIDUAL] for sample in samples if sample.range_name == range_name]
        axes.hist(values, bins=12, alpha=0.6, label=f"{range_name} range, {len(values)} samples")
    for edge in (-limit, limit):
        axes.axvline(edge, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("residual input offset (uV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=7, frameon=False)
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
    args = parser.parse_args()
    folder = Path(args.folder)
    table, picture = folder / "offset_mc.rst", folder / "residual_histogram.png"
    for stale in (table, picture):
        stale.unlink(missing_ok=True)
    samples, times = collect(folder / "runs", args.corner, args.samples)
    good = [sample for sample in samples if sample.figures]
    alphas = {name: [sample.figures[name] for sample in good] for name in ("alpha1", "alpha2")}
    about = (f"{args.samples} mismatch samples in each range at {args.corner}, signoff's own seeds 1 to {args.samples}. "
             "A1's raw offset is OUT less VREF over the gain of 10 before PHR release. A2's is N2 less VNR, "
             "averaged with the residual over the 20 clock periods after the null settles, times alpha2, "
             "the gm of A2's null pair over that of its input pair in the same run. The A1 check takes N1 "
             "the same way, times minus alpha1.")
    if good:
        about += " " + ", ".join(f"{name} {min(values):.3f} to {max(values):.3f}" for name, values in alphas.items()) + "."
    try:
        text, missed = offset_stats.rst_table(samples, list(RANGES), about)
    except offset_stats.StatsError as error:
        print(f"no table: {error}")
        return 1
    table.write_text(text)
    print(text, end="")
    if times:
        print(f"run time: {min(times):.0f} to {max(times):.0f} s")
    try:
        histogram(samples, picture, offset_stats.LIMIT_UV)
    except offset_stats.StatsError as error:
        print(f"no histogram: {error}")
        return 1
    print(f"wrote {table} and {picture} ({picture.stat().st_size} bytes)")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
