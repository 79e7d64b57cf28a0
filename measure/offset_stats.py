"""Mean, sigma and worst of the offsets over mismatch samples, and their RST table."""
import math
from dataclasses import dataclass

LIMIT_UV = 100.0

QUANTITIES = [
    ("vos_raw_uv", "A1 raw offset, OUT before PHR release"),
    ("vos1_null_uv", "A1 raw offset from N1 less VNR (check)"),
    ("vos2_raw_uv", "A2 raw offset from N2 less VNR"),
    ("vos_uv", "Residual offset"),
]
RESIDUAL = "vos_uv"


class StatsError(ValueError):
    pass


@dataclass(frozen=True)
class Sample:
    range_name: str
    number: int
    figures: dict = None
    failure: str = ""


@dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int


def summary(values):
    """values: (sample number, value) pairs. Sigma is the sample deviation; worst is the largest magnitude, signed."""
    values = list(values)
    if len(values) < 2:
        raise StatsError(f"{len(values)} value(s) give no sigma")
    numbers = [value for _, value in values]
    if not all(math.isfinite(value) for value in numbers):
        raise StatsError("a value is not finite")
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
    sample, worst = max(values, key=lambda pair: abs(pair[1]))
    return Summary(len(numbers), mean, sigma, worst, sample)


def summaries(samples, ranges):
    """{(range, quantity): Summary}. A sample that failed or lacks a figure fails the whole table."""
    failed = [f"{sample.range_name} sample {sample.number}: {sample.failure or 'no figures'}"
              for sample in samples if sample.failure or sample.figures is None]
    missing = [f"{sample.range_name} sample {sample.number}: no {name}" for sample in samples if sample.figures
               for name, _ in QUANTITIES if name not in sample.figures]
    if failed or missing:
        raise StatsError("; ".join(failed + missing))
    found = {}
    for range_name in ranges:
        chosen = [sample for sample in samples if sample.range_name == range_name]
        if not chosen:
            raise StatsError(f"no sample in the {range_name} range")
        for name, _ in QUANTITIES:
            found[range_name, name] = summary((sample.number, sample.figures[name]) for sample in chosen)
    return found


def misses(samples, limit=LIMIT_UV):
    return [sample for sample in samples if abs(sample.figures[RESIDUAL]) > limit]


def rst_table(samples, ranges, about, limit=LIMIT_UV):
    found = summaries(samples, ranges)
    heading = "Offsets on mismatch samples"
    lines = [heading, "=" * len(heading), "", about, ""]
    header = ["Range", "Quantity", "Samples", "Mean (uV)", "Sigma (uV)", "Worst (uV)", "Worst sample"]
    rows = [[range_name, text, str(found[range_name, name].count), f"{found[range_name, name].mean:.1f}",
             f"{found[range_name, name].sigma:.1f}", f"{found[range_name, name].worst:.1f}",
             str(found[range_name, name].worst_sample)]
            for range_name in ranges for name, text in QUANTITIES]
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines += [rule, ""]
    missed = misses(samples, limit)
    if missed:
        lines.append(f"Samples whose residual offset misses the {limit:g} uV limit:")
        lines.append("")
        lines += [f"- {sample.range_name} sample {sample.number}: {sample.figures[RESIDUAL]:.1f} uV" for sample in missed]
    else:
        lines.append(f"Every sample holds the residual offset within {limit:g} uV.")
    return "\n".join(lines) + "\n", missed
