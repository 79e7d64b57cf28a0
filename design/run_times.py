#!/usr/bin/env python3
"""Time of each bench run in the last signoff run: from its deck (run.sp), or for the project's own
commands its header (header.spice), being written to the last write of any file under its folder.
signoff writes cells.spice for every run when the check starts, so that file dates nothing."""
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    spec = ROOT / "build" / "signoff" / (sys.argv[1] if len(sys.argv) > 1 else "yerzo") / "spec"
    if not spec.is_dir():
        sys.exit(f"no signoff run in {spec}")
    times = defaultdict(list)
    for run in sorted(spec.glob("*/*")):
        if not run.is_dir():
            continue
        start = next((run / name for name in ("run.sp", "header.spice") if (run / name).exists()), None)
        if start is None or not any((run / name).exists() for name in ("run.log", "command.log")):
            sys.exit(f"run {run} has no deck and log, nor header and command log")
        end = max(f.stat().st_mtime for f in run.rglob("*") if f.is_file())
        times[run.parent.name].append(end - start.stat().st_mtime)
    print(f"{'bench':<16} {'runs':>4} {'longest s':>10} {'total s':>9}")
    for bench, seconds in sorted(times.items()):
        print(f"{bench:<16} {len(seconds):>4} {max(seconds):>10.0f} {sum(seconds):>9.0f}")
    print(f"{'all':<16} {sum(map(len, times.values())):>4} {'':>10} {sum(map(sum, times.values())):>9.0f}")


if __name__ == "__main__":
    main()
