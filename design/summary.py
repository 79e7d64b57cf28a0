#!/usr/bin/env python3
"""Run the whole circuit at tt and print its offset, wake times and currents as a table."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

ROWS = [
    ("offset_fast", "vos_uv", "residual offset, fast range", "uV"),
    ("offset_lp", "vos_uv", "residual offset, low-power range", "uV"),
    ("wake_fast", "t_settle_us", "settling after PD falls, fast range", "us"),
    ("wake_fast", "t_ready_us", "READY after PD falls, fast range", "us"),
    ("wake_lp", "t_settle_us", "settling after PD falls, low-power range", "us"),
    ("wake_lp", "t_ready_us", "READY after PD falls, low-power range", "us"),
    ("power_fast", "idd_ma", "VDDA and IREF current, fast range", "mA"),
    ("power_lp", "idd_ma", "VDDA and IREF current, low-power range", "mA"),
]
CORE = "yerzo_core"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CELL = r"[\w.$-]+"


class SummaryError(ValueError):
    pass


@dataclass(frozen=True)
class Source:
    corner: str
    conditions: tuple  # NAME=VALUE set on top of the corner
    mismatch: bool
    core: str  # extracted or schematic
    schematic: tuple = ()  # other cells simulated from their SPICE netlists
    unnamed: int = 0  # schematic cells that signoff counted but did not name

    def __str__(self):
        words = [self.corner, *self.conditions, "mismatch" if self.mismatch else "no mismatch", f"{CORE} {self.core}"]
        others = list(self.schematic) + [f"{self.unnamed} more"] * bool(self.unnamed)
        if others:
            words.append("schematic of " + (" and ".join(others) if len(others) < 3
                                            else ", ".join(others[:-1]) + " and " + others[-1]))
        return ", ".join(words)


# READING SIGNOFF SIM

def bench_line(output, bench):
    """Corner, conditions, mismatch flag and figures of the one line that signoff sim prints for the bench."""
    lines = [line for line in output.splitlines() if line.startswith(f"{bench} ")]
    if not lines:
        raise SummaryError(f"signoff sim printed no line for {bench}")
    if len(lines) > 1:
        raise SummaryError(f"signoff sim printed {len(lines)} lines for {bench}, not one run")
    match = re.fullmatch(rf"{re.escape(bench)} (\w+)((?: [\w.]+=[^\s:]+)*)( mismatch)?: (.*)", lines[0])
    if not match:
        raise SummaryError(f"cannot read the corner of {bench} in {lines[0]!r}")
    return match[1], tuple(match[2].split()), bool(match[3]), match[4]


def figures(output, bench):
    """{name: value} from the bench's line; a figure that is not a plain number is left out."""
    *_, text = bench_line(output, bench)
    found = {}
    for word in text.split(", "):
        match = re.fullmatch(rf"(\w+)=({NUMBER})", word)
        if match:
            found[match[1]] = float(match[2])
    return found


def netlists(output):
    """The cells simulated from their schematics and the count left unnamed, from signoff's closing line."""
    lines = [line for line in output.splitlines() if line.startswith("Not a sign-off.")]
    if len(lines) != 1:
        raise SummaryError(f"signoff sim printed {len(lines)} lines 'Not a sign-off.', which say what it simulated, not one")
    match = re.fullmatch(r"Not a sign-off\. (?:(Extracted netlists)|Schematic of (.+)); runs in \S.*", lines[0])
    if not match:
        raise SummaryError(f"cannot read which netlists signoff simulated in {lines[0]!r}")
    if match[1]:
        return (), 0
    names = match[2].split(", ")
    unnamed = 0
    last = re.fullmatch(rf"({CELL}) and (\d+) more", names[-1])
    if last:
        names[-1], unnamed = last[1], int(last[2])
    if not all(re.fullmatch(CELL, name) for name in names):
        raise SummaryError(f"cannot read the schematic cells in {lines[0]!r}")
    return tuple(names), unnamed


def source(output, bench):
    """Corner, conditions, mismatch and netlists of the bench's run, as signoff sim printed them."""
    corner, conditions, mismatch, _ = bench_line(output, bench)
    schematic, unnamed = netlists(output)
    if CORE in schematic:
        core = "schematic"
    elif unnamed:
        raise SummaryError(f"signoff names only some of the schematic cells of {bench}, so whether {CORE} was extracted is unknown")
    else:
        core = "extracted"
    return Source(corner, conditions, mismatch, core, tuple(name for name in schematic if name != CORE), unnamed)


# RUNS

def run(bench):
    result = subprocess.run(["signoff", "sim", "signoff/yerzo.toml", bench, "--corner", "tt", "--samples", "0"],
                            capture_output=True, text=True)
    return bench, result.stdout, result.stdout + result.stderr


def first_line(log):
    return log.strip().splitlines()[0] if log.strip() else "no output"


def main():
    benches = sorted({bench for bench, *_ in ROWS})
    with ThreadPoolExecutor(max_workers=len(benches)) as pool:
        outputs = {bench: (output, log) for bench, output, log in pool.map(run, benches)}

    problems = []
    values, sources = {}, {}
    for bench, (output, log) in outputs.items():
        try:
            values[bench] = figures(output, bench)
            sources[bench] = source(output, bench)
        except SummaryError as error:
            values.setdefault(bench, {})
            said = first_line(log)
            problems.append(f"{bench}: {error}" + f"; signoff: {said}" * (said not in str(error)))

    print(f"{'figure':<44} {'value':>10}  unit")
    for bench, name, about, unit in ROWS:
        if name in values[bench]:
            print(f"{about:<44} {values[bench][name]:>10.4g}  {unit}")
        else:
            if bench in sources:
                problems.append(f"{bench}.{name} missing: {first_line(outputs[bench][1])}")
            print(f"{about:<44} {'missing':>10}  {unit}")

    # SOURCE OF EACH FIGURE
    groups = {}
    for bench in benches:
        if bench in sources:
            groups.setdefault(sources[bench], []).append(bench)
    if len(groups) == 1 and not problems:
        print(f"source: {next(iter(groups))}")
    else:
        for origin, members in groups.items():
            print(f"source of {', '.join(members)}: {origin}")

    if problems:
        print("\n".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
