#!/usr/bin/env python3
"""Time of each bench run in the last signoff run: from its deck being written to its log's last write."""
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
        deck, log = run / "run.sp", run / "run.log"
        if not deck.exists() or not log.exists():
            sys.exit(f"run {run} has no deck or no log")
        times[run.parent.name].append(log.stat().st_mtime - deck.stat().st_mtime)
    print(f"{'bench':<16} {'runs':>4} {'longest s':>10} {'total s':>9}")
    for bench, seconds in sorted(times.items()):
        print(f"{bench:<16} {len(seconds):>4} {max(seconds):>10.0f} {sum(seconds):>9.0f}")
    print(f"{'all':<16} {sum(map(len, times.values())):>4} {'':>10} {sum(map(sum, times.values())):>9.0f}")


if __name__ == "__main__":
    main()
