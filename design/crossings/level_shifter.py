#!/usr/bin/env python3
"""Run the level-shifter testbench at every crossing of process, temperature and both supplies."""
import itertools
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "blocks" / "level_shifter_tb.sp"
RUNS = ROOT / "build" / "blockrun" / "level_shifter" / "crossings"
TABLE = ROOT / "doc" / "level_shifter_crossings.rst"

PROCESSES = ["sf", "fs", "ss", "ff"]
TEMPERATURES = [-40, 85]
VDDD_LEVELS = [1.08, 1.32]
VDDA_LEVELS = [3.0, 3.6]
FIGURES = ["t_rise_ns", "t_fall_ns", "flips", "idd_high_na", "idd_low_na"]

MAX_DELAY_NS = 50.0
MAX_STATIC_NA = 100.0
WORKERS = 2

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")


def crossing_name(process, temp, vddd, vdda):
    return f"{process}_{temp:+d}C_vddd{vddd:.2f}_vdda{vdda:.1f}"


def run_crossing(crossing):
    process, temp, vddd, vdda = crossing
    folder = RUNS / crossing_name(*crossing)
    command = [sys.executable, str(ROOT / "design" / "blockrun.py"), str(BENCH),
               "--process", process, "--temp", str(temp), "--vddd", str(vddd),
               "--vdda", str(vdda), "--out", str(folder)]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = folder / "run.log"
    figures = {}
    if log.exists():
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match and match.group(1) in FIGURES:
                figures[match.group(1)] = float(match.group(2))
    return crossing, figures


def failures(figures):
    reasons = [f"no {name}" for name in FIGURES if name not in figures]
    if reasons:
        return reasons
    if figures["flips"] != 1:
        reasons.append("does not flip")
    delay = max(figures["t_rise_ns"], figures["t_fall_ns"])
    if delay >= MAX_DELAY_NS:
        reasons.append(f"delay {delay:.1f} ns")
    static = max(figures["idd_high_na"], figures["idd_low_na"])
    if static >= MAX_STATIC_NA:
        reasons.append(f"static current {static:.1f} nA")
    return reasons


def write_table(results):
    rows = []
    worst_delay, worst_name = -1.0, "none"
    worst_static, worst_static_name = -1.0, "none"
    failed = []
    for crossing, figures in results:
        name = crossing_name(*crossing)
        reasons = failures(figures)
        if reasons:
            failed.append((name, ", ".join(reasons)))
        if all(key in figures for key in FIGURES):
            delay = max(figures["t_rise_ns"], figures["t_fall_ns"])
            if delay > worst_delay:
                worst_delay, worst_name = delay, name
            static = max(figures["idd_high_na"], figures["idd_low_na"])
            if static > worst_static:
                worst_static, worst_static_name = static, name
        process, temp, vddd, vdda = crossing
        cells = [process, f"{temp:d}", f"{vddd:.2f}", f"{vdda:.1f}"]
        for key, scale, digits in [("t_rise_ns", 1, 2), ("t_fall_ns", 1, 2), ("flips", 1, 0),
                                   ("idd_high_na", 1e3, 1), ("idd_low_na", 1e3, 1)]:
            cells.append(f"{scale * figures[key]:.{digits}f}" if key in figures else "missing")
        cells.append("fail" if reasons else "pass")
        rows.append(cells)

    header = ["Process", "Temp (C)", "VDDD (V)", "VDDA (V)", "Rise (ns)", "Fall (ns)",
              "Flips", "IDD high (pA)", "IDD low (pA)", "Result"]
    widths = [max(len(header[i]), *(len(row[i]) for row in rows)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    text = [
        "Level shifter at every crossing",
        "===============================",
        "",
        "The level-shifter testbench (benches/blocks/level_shifter_tb.sp) was run on the schematic",
        f"at {len(results)} crossings of process, temperature, VDDD and VDDA by",
        "design/crossings/level_shifter.py, with resistor and capacitor corners typical.",
        "A crossing passes when OUT reaches both rails, both delays stay below",
        f"{MAX_DELAY_NS:.0f} ns and the static VDDA current stays below {MAX_STATIC_NA:.0f} nA in both states.",
        "",
        "Summary",
        "-------",
        "",
        f"- Worst delay: {worst_delay:.2f} ns at {worst_name}.",
        f"- Worst static VDDA current: {1e3 * worst_static:.0f} pA at {worst_static_name}.",
    ]
    if failed:
        text.append(f"- Failing crossings: {len(failed)}.")
        text += [f"  - {name}: {reason}" for name, reason in failed]
    else:
        text.append("- Failing crossings: none.")
    text += ["", "Results", "-------", "", rule, line(header), rule]
    text += [line(row) for row in rows]
    text += [rule, ""]
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text("\n".join(text))
    return failed


def main():
    crossings = list(itertools.product(PROCESSES, TEMPERATURES, VDDD_LEVELS, VDDA_LEVELS))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(run_crossing, crossings))
    failed = write_table(results)
    print(f"wrote {TABLE} ({len(results)} crossings, {len(failed)} failing)")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
