#!/usr/bin/env python3
"""Build and run the sequencer's testbench around the model in Verilator and its reset test in
Icarus, then print bench_failures and reset_unknowns."""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "tb/yerzo_sequencer_tb.sv"
RESET_TEST = "tb/yerzo_sequencer_reset_tb.sv"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")


class BenchError(RuntimeError):
    pass


def execute(step, command, log):
    """Run one step with its output in log, and return that output."""
    try:
        with open(log, "w") as out:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    except OSError as error:
        raise BenchError(f"{step} could not start: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"{step} exited with code {done.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def count(output, name):
    """The count that a run prints as name = N, which must be its one and only figure."""
    printed = [FIGURE.match(line) for line in output.splitlines()]
    printed = [match for match in printed if match]
    names = [match.group(1) for match in printed]
    if names != [name]:
        raise BenchError(f"the run printed {', '.join(names) or 'no figure'} where it should print {name} alone")
    value = printed[0].group(2)
    if not value.isdigit():
        raise BenchError(f"{name} was printed as {value!r}, which is not a count")
    return int(value)


def source(path):
    found = Path(path) if Path(path).is_absolute() else ROOT / path
    if not found.is_file():
        raise BenchError(f"no file at {found}")
    return str(found)


def run(rtl, model, work):
    work.mkdir(parents=True, exist_ok=True)
    rtl, model = source(rtl), source(model)
    bench, reset_test = source(BENCH), source(RESET_TEST)

    # VERILATOR BENCH
    # Warnings are left in the build log rather than stopping the build, since the model's own
    # lint is not this bench's business.
    binary = work / "verilator" / "yerzo_sequencer_tb"
    binary.unlink(missing_ok=True)
    execute("the Verilator build", [
        "verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "--timescale", "1ns/1ps",
        "--top-module", "yerzo_sequencer_tb", "--Mdir", str(work / "verilator"), "-o", binary.name,
        rtl, model, bench,
    ], work / "verilator_build.log")
    bench_output = execute("the Verilator bench", [str(binary)], work / "bench.log")
    failures = count(bench_output, "bench_failures")

    # ICARUS RESET TEST
    compiled = work / "reset_tb.vvp"
    compiled.unlink(missing_ok=True)
    execute("the Icarus build", ["iverilog", "-g2012", "-o", str(compiled), rtl, reset_test],
            work / "reset_build.log")
    reset_output = execute("the Icarus reset test", ["vvp", "-n", str(compiled)], work / "reset.log")
    unknowns = count(reset_output, "reset_unknowns")

    return bench_output, reset_output, failures, unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default="rtl/yerzo_sequencer.sv", help="sequencer source")
    parser.add_argument("--model", default="model/yerzo_model.sv", help="real-number model source")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR, else build/sequencer_bench)")
    args = parser.parse_args(argv)
    work = Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_bench")

    try:
        bench_output, reset_output, failures, unknowns = run(args.rtl, args.model, work)
    except BenchError as error:
        print(f"sequencer bench failed: {error}", file=sys.stderr)
        return 1

    for line in (bench_output + reset_output).splitlines():
        if not FIGURE.match(line):
            print(line)
    print(f"bench_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
