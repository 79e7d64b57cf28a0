#!/usr/bin/env python3
"""Run the whole circuit at tt and print its offset, wake times and currents as a table."""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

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


def figures(output, bench):
    for line in output.splitlines():
        if line.startswith(f"{bench} tt:"):
            return {name: float(value) for name, value in re.findall(r"(\w+)=(-?[\d.eE+-]+)", line)}
    return {}


def run(bench):
    result = subprocess.run(["signoff", "sim", "signoff/yerzo.toml", bench, "--corner", "tt", "--samples", "0"],
                            capture_output=True, text=True)
    return bench, figures(result.stdout, bench), result.stdout + result.stderr


def main():
    benches = sorted({bench for bench, *_ in ROWS})
    with ThreadPoolExecutor(max_workers=len(benches)) as pool:
        results = {bench: (values, log) for bench, values, log in pool.map(run, benches)}
    missing = []
    print(f"{'figure':<44} {'value':>10}  unit")
    for bench, name, about, unit in ROWS:
        values, log = results[bench]
        if name not in values:
            missing.append(f"{bench}.{name}: {log.strip().splitlines()[0] if log.strip() else 'no output'}")
            print(f"{about:<44} {'missing':>10}  {unit}")
        else:
            print(f"{about:<44} {values[name]:>10.4g}  {unit}")
    print("schematic, tt, no mismatch, sequencer from its RTL")
    if missing:
        print("\n".join(missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
