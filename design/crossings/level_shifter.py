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
FIGURES = ["t_rise_ns", "t_fall_ns", "flips", "idd_high_na", "idd_low_na", "margin", "over_vdda_v"]

MAX_DELAY_NS = 50.0
MAX_STATIC_NA = 100.0
MIN_MARGIN = 2.0
MAX_OVER_VDDA_V = 0.1
WORKERS = 2

FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$")
DUT_LINE = re.compile(r"(?im)^xdut\s.*\byerzo_level_shifter\s*$")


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
    text = log.read_text() if log.exists() else ""
    # the voltages across the shifter's devices, read from the record that the bench writes
    dut = DUT_LINE.search(BENCH.read_text())
    if dut and (folder / "stress.raw").exists():
        (folder / "dut.inc").write_text(dut[0] + "\n")
        done = subprocess.run([sys.executable, str(ROOT / "measure" / "stress.py"), "headroom",
                               "--top", str(folder / "dut.inc"), "--cells", str(ROOT / "cells" / "yerzo_level_shifter.spice"),
                               "--cell", "yerzo_level_shifter", "--raw", str(folder / "stress.raw")],
                              cwd=ROOT, capture_output=True, text=True)
        text += done.stdout
    figures = {}
    for line in text.splitlines():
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
    if figures["margin"] < MIN_MARGIN:
        reasons.append(f"margin {figures['margin']:.2f}")
    if figures["over_vdda_v"] > MAX_OVER_VDDA_V:
        reasons.append(f"{figures['over_vdda_v']:.3f} V over VDDA")
    return reasons


def write_table(results):
    rows = []
    worst_delay, worst_name = -1.0, "none"
    worst_static, worst_static_name = -1.0, "none"
    worst_margin, worst_margin_name = float("inf"), "none"
    worst_over, worst_over_name = -float("inf"), "none"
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
            if figures["margin"] < worst_margin:
                worst_margin, worst_margin_name = figures["margin"], name
            if figures["over_vdda_v"] > worst_over:
                worst_over, worst_over_name = figures["over_vdda_v"], name
        process, temp, vddd, vdda = crossing
        cells = [process, f"{temp:d}", f"{vddd:.2f}", f"{vdda:.1f}"]
        for key, scale, digits in [("t_rise_ns", 1, 2), ("t_fall_ns", 1, 2), ("flips", 1, 0),
                                   ("idd_high_na", 1e3, 1), ("idd_low_na", 1e3, 1), ("margin", 1, 2),
                                   ("over_vdda_v", 1, 3)]:
            cells.append(f"{scale * figures[key]:.{digits}f}" if key in figures else "missing")
        cells.append("fail" if reasons else "pass")
        rows.append(cells)

    header = ["Process", "Temp (C)", "VDDD (V)", "VDDA (V)", "Rise (ns)", "Fall (ns)",
              "Flips", "IDD high (pA)", "IDD low (pA)", "Margin", "Over VDDA (V)", "Result"]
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
        f"{MAX_DELAY_NS:.0f} ns, the static VDDA current stays below {MAX_STATIC_NA:.0f} nA in both states,",
        f"the margin is at least {MIN_MARGIN:g} and no device sees more than VDDA + {MAX_OVER_VDDA_V:g} V.",
        "",
        "The margin is the set pull-down's current at VDDD gate drive over the current of the fully",
        "on pull-up that it must overcome, both with NODE_SET held at VDDA/2, from two more shifters",
        "in the bench. Over VDDA is the largest voltage between any two terminals of any shifter",
        "device less VDDA at the same time point, over both edges (measure/stress.py headroom).",
        "",
        "Summary",
        "-------",
        "",
        f"- Worst delay: {worst_delay:.2f} ns at {worst_name}.",
        f"- Worst static VDDA current: {1e3 * worst_static:.0f} pA at {worst_static_name}.",
        f"- Least margin: {worst_margin:.2f} at {worst_margin_name}.",
        f"- Largest voltage over VDDA: {worst_over:.3f} V at {worst_over_name}.",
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
