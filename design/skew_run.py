#!/usr/bin/env python3
"""Run offset_fast at tt on a copy of the project with both input pairs skewed by 8 mV."""
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COPY = ROOT / "build" / "skew" / "project"
PATCH = ROOT / "tests" / "cases" / "input_skew_8mv.patch"


def main():
    if COPY.exists():
        shutil.rmtree(COPY)
    COPY.mkdir(parents=True)
    for folder in ["cells", "benches", "measure", "signoff"]:
        shutil.copytree(ROOT / folder, COPY / folder)
    shutil.copytree(ROOT / "build" / "seq", COPY / "build" / "seq")
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=COPY, capture_output=True, text=True)
    if applied.returncode != 0:
        sys.exit(f"the skew patch does not apply: {applied.stdout}{applied.stderr}")
    result = subprocess.run(["signoff", "sim", "signoff/yerzo.toml", "offset_fast", "--corner", "tt",
                             "--samples", "0"], cwd=COPY, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    if result.returncode != 0 or "vos_uv=" not in result.stdout:
        sys.exit("the skew run gave no offset")


if __name__ == "__main__":
    main()
