#!/usr/bin/env python3
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RUNNER = ROOT / "design" / "blockrun.py"
BENCHES_DIR = ROOT / "benches" / "blocks"
RUNS = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "block_crossings.rst"

WORKERS = 2

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small", re.IGNORECASE)


# CROSSINGS
@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    temp: int
    vdda: float
    res: str
    cap: str
    about: str


CROSSINGS = [
    Crossing("ff_hot_3v0_opposed", "ff", 85, 3.0, "wcs", "wcs",
             "fast and hot at low supply, passives opposed"),
    Crossing("ff_hot_3v0_with", "ff", 85, 3.0, "bcs", "bcs",
             "fast and hot at low supply, passives with the transistors"),
    Crossing("ss_cold_3v6_opposed", "ss", -40, 3.6, "bcs", "bcs",
             "slow and cold at high supply, passives opposed"),
    Crossing("ss_cold_3v0_with", "ss", -40, 3.0, "wcs", "wcs",
             "slow and cold at low supply, passives with the transistors"),
    Crossing("sf_hot_3v0", "sf", 85, 3.0, "typ", "typ", "skewed, hot at low supply"),
    Crossing("fs_hot_3v0", "fs", 85, 3.0, "typ", "typ", "skewed, hot at low supply"),
]


# LIMITS
@dataclass(frozen=True)
class Limit:
    kind: str
    value: float
    high: float = 0.0

    def text(self):
        if self.kind == "band":
            return f"{self.value:g} to {self.high:g}"
        if self.kind == "abs_max":
            return f"abs <= {self.value:g}"
        if self.kind == "abs_below":
            return f"abs < {self.value:g}"
        return f"{self.kind} {self.value:g}"

    def met(self, value):
        if self.kind == ">=":
            return value >= self.value
        if self.kind == ">":
            return value > self.value
        if self.kind == "<=":
            return value <= self.value
        if self.kind == "<":
            return value < self.value
        if self.kind == "abs_max":
            return abs(value) <= self.value
        if self.kind == "abs_below":
            return abs(value) < self.value
        if self.kind == "band":
            return self.value <= value <= self.high
        raise ValueError(f"unknown limit kind {self.kind}")


@dataclass(frozen=True)
class Figure:
    key: str
    digits: int
    limit: Limit = None


@dataclass(frozen=True)
class Bench:
    stem: str
    title: str
    figures: tuple


def null_amp_figures(range_name):
    return (
        Figure(f"gain_db_{range_name}", 1, Limit(">=", 74)),
        Figure(f"loop_pm_deg_{range_name}", 1, Limit(">=", 55)),
        Figure(f"loop_ugf_khz_{range_name}", 0),
        Figure(f"alpha2_{range_name}", 3),
        Figure(f"gm_us_{range_name}", 1),
        Figure(f"step_tau_ns_{range_name}", 0),
        Figure(f"idd_ua_{range_name}", 1),
        Figure(f"ipd_na_{range_name}", 3),
    )


# BENCHES AND FIGURES
BENCHES = [
    Bench("main_amp_ac", "Main amplifier A1, fast range (main_amp_ac)", (
        Figure("gbw_mhz", 2, Limit(">=", 5)),
        Figure("pm_deg", 1, Limit(">=", 55)),
        Figure("dc_gain_db", 1),
        Figure("alpha1", 3),
        Figure("alpha1_40mv", 3),
        Figure("vos_sys_uv", 1),
        Figure("idd_ua", 1),
    )),
    Bench("main_amp_ac_lp", "Main amplifier A1, low-power range (main_amp_ac_lp)", (
        Figure("pm_deg", 1, Limit(">=", 55)),
        Figure("gbw_mhz", 2),
        Figure("dc_gain_db", 1),
        Figure("alpha1", 3),
        Figure("alpha1_40mv", 3),
        Figure("vos_sys_uv", 1),
        Figure("idd_ua", 1),
    )),
    Bench("null_amp_ac", "Nulling amplifier A2 (null_amp_ac)",
          null_amp_figures("fast") + null_amp_figures("lp")),
    Bench("switches_tb", "Switch network (switches_tb)", (
        Figure("gap_ab_ns", 1, Limit(">", 0)),
        Figure("gap_ba_ns", 1, Limit(">", 0)),
        Figure("gap_ra_ns", 1, Limit(">", 0)),
        Figure("gap_br_ns", 1, Limit(">", 0)),
        Figure("dq_cb_uv", 1, Limit("abs_max", 100)),
        Figure("dq_cb_reset_uv", 1, Limit("abs_max", 100)),
        Figure("dq_ca_uv", 1, Limit("abs_max", 30)),
        Figure("t_reset_us", 3, Limit("<", 1)),
        Figure("c_aout_ff", 2),
        Figure("idd_ua", 2),
    )),
    Bench("bias_tb", "Bias block (bias_tb)", (
        Figure("i_unit_p_ua", 3, Limit("band", 4.5, 5.5)),
        Figure("i_unit_n_ua", 3, Limit("band", 4.5, 5.5)),
        Figure("i_unit_p_lp_ua", 3, Limit("band", 1.125, 1.375)),
        Figure("i_unit_n_lp_ua", 3, Limit("band", 1.125, 1.375)),
        Figure("vnr", 3),
        Figure("gm_vnr_us", 1, Limit(">=", 100)),
        Figure("dvnr_range_mv", 3, Limit("abs_below", 1)),
        Figure("dvnr_peak_mv", 3),
        Figure("t_vnr_us", 3, Limit("<", 1)),
        Figure("idd_pd_na", 3, Limit("<=", 1000)),
        Figure("idd_ua", 1),
        Figure("idd_lp_ua", 1),
    )),
]


# RUNS
def run_folder(bench, crossing):
    return RUNS / bench.stem / crossing.name


def run_one(job):
    bench, crossing = job
    folder = run_folder(bench, crossing)
    command = [sys.executable, str(RUNNER), str(BENCHES_DIR / f"{bench.stem}.sp"),
               "--process", crossing.process, "--temp", str(crossing.temp),
               "--vdda", str(crossing.vdda), "--res", crossing.res, "--cap", crossing.cap,
               "--out", str(folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    log = folder / "run.log"
    problems = []
    if result.returncode != 0:
        problems.append(f"runner exit {result.returncode}")
    if not log.exists():
        return job, {}, problems + ["no run.log"]
    text = log.read_text()
    if ABORTED.search(text):
        problems.append("an analysis aborted")

    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures.pop(match.group(1), None)
    return job, figures, problems


def clear_log(job):
    log = run_folder(*job) / "run.log"
    if log.exists():
        log.unlink()


# TABLE
def judge(results):
    rows = {}
    misses = []
    faults = []
    for bench in BENCHES:
        for crossing_index, crossing in enumerate(CROSSINGS, start=1):
            _, figures, problems = results[(bench.stem, crossing.name)]
            for problem in problems:
                faults.append(f"{bench.stem} at crossing {crossing_index} ({crossing.name}): {problem}")
            for figure in bench.figures:
                value = figures.get(figure.key)
                cell = rows.setdefault((bench.stem, figure.key), [])
                if value is None:
                    faults.append(f"{bench.stem} at crossing {crossing_index} ({crossing.name}): "
                                  f"no {figure.key}")
                    cell.append(("missing", None))
                    continue
                met = None if figure.limit is None else figure.limit.met(value)
                cell.append((f"{value:.{figure.digits}f}", met))
                if met is False:
                    misses.append(f"{bench.stem} at crossing {crossing_index} ({crossing.name}): "
                                  f"{figure.key} = {value:.{figure.digits}f}, "
                                  f"limit {figure.limit.text()}")
    return rows, misses, faults


def grid(header, rows):
    widths = [max(len(header[i]), *(len(row[i]) for row in rows)) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def verdict(figure, cells):
    if any(value == "missing" for value, _ in cells):
        return "missing"
    if figure.limit is None:
        return "reported"
    missed = [str(index) for index, (_, met) in enumerate(cells, start=1) if met is False]
    return f"missed at {', '.join(missed)}" if missed else "met"


def lowest_gbw(results):
    values = []
    for index, crossing in enumerate(CROSSINGS, start=1):
        figures = results[("main_amp_ac", crossing.name)][1]
        if "gbw_mhz" in figures:
            values.append((figures["gbw_mhz"], index, crossing.name))
    return min(values) if values else None


def write_table(results):
    rows, misses, faults = judge(results)

    text = [
        "Block testbenches at the crossings",
        "==================================",
        "",
        "The CI corners pair fast transistors with heat, high supply and small passives, and slow",
        "transistors with cold, low supply and large passives. The crossings below break those",
        "pairings. Each block testbench under benches/blocks/ was run once at every crossing on the",
        "schematic, through design/blockrun.py, by design/crossings/blocks.py",
        "(``make block-crossings``). Every value below comes from the schematic and is named by its",
        "testbench and crossing number. The run folders are build/crossings/<bench>/<crossing>.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    header = ["No.", "Name", "Process", "Temp (C)", "VDDA (V)", "Res", "Cap", "Case"]
    crossing_rows = [[str(index), crossing.name, crossing.process, f"{crossing.temp:d}",
                      f"{crossing.vdda:.1f}", crossing.res, crossing.cap, crossing.about]
                     for index, crossing in enumerate(CROSSINGS, start=1)]
    text += grid(header, crossing_rows)
    text += [
        "",
        "Each figure is held to the limit of its block. We hold the unit currents of the bias block",
        "within 10% of 5 uA (fast) and 1.25 uA (low power), which is our own tolerance and not a",
        "limit of the specification, and its power-down current to the macro's 1 uA. Figures",
        "without a limit are reported for comparison with the CI corners.",
        "",
        "Misses",
        "------",
        "",
    ]
    if misses:
        text += [f"- {miss}" for miss in misses]
    else:
        text.append("No figure misses its limit at any crossing.")
    if faults:
        text += ["", "The following runs crashed or lost a figure, so their crossings are not closed:", ""]
        text += [f"- {fault}" for fault in faults]
    gbw = lowest_gbw(results)
    if gbw is not None:
        text += ["", f"The lowest fast-range GBW of A1 is {gbw[0]:.2f} MHz (main_amp_ac at crossing {gbw[1]},",
                 f"{gbw[2]}), against the 5 MHz limit."]

    for bench in BENCHES:
        title = bench.title
        text += ["", title, "-" * len(title), ""]
        header = ["Figure"] + [str(index) for index in range(1, len(CROSSINGS) + 1)] + ["Limit", "Result"]
        table_rows = []
        for figure in bench.figures:
            cells = rows[(bench.stem, figure.key)]
            limit = figure.limit.text() if figure.limit else "none"
            table_rows.append([figure.key] + [value for value, _ in cells]
                              + [limit, verdict(figure, cells)])
        text += grid(header, table_rows)
    text.append("")

    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text("\n".join(text))
    return misses, faults


def main():
    jobs = [(bench, crossing) for bench in BENCHES for crossing in CROSSINGS]

    # Old logs are removed first, so a runner that dies before writing one is not read as a pass.
    for job in jobs:
        clear_log(job)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        finished = list(pool.map(run_one, jobs))
    results = {(bench.stem, crossing.name): (crossing, figures, problems)
               for (bench, crossing), figures, problems in finished}
    misses, faults = write_table(results)
    print(f"wrote {TABLE} ({len(jobs)} runs, {len(misses)} misses, {len(faults)} faults)")
    for fault in faults:
        print(f"fault: {fault}")
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
