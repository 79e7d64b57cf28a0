#!/usr/bin/env python3
"""Print every run of a signoff sim folder with its figures and time, and fail on a run that printed none."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from measure import runs  # noqa: E402

FIGURE = re.compile(rf"^(\w+) = ({runs.NUMBER})$")


def printed(folder):
    names = [match[1] for log in ("run.log", "post.log") if (folder / log).is_file()
             for match in map(FIGURE.match, (folder / log).read_text(errors="replace").splitlines()) if match]
    return runs.figures(folder, list(dict.fromkeys(names))) if names else {}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("--runs", type=int, required=True, help="number of runs expected")
    args = parser.parse_args()
    folders = sorted(Path(args.out).glob("spec/*/*/"))
    failed = []
    for folder in folders:
        try:
            found = printed(folder)
            if not found:
                raise runs.RunError(f"{folder} printed no figure")
            time = runs.seconds(folder)
        except runs.RunError as error:
            failed.append(str(error))
            continue
        words = "  ".join(f"{name} {value:.5g}" for name, value in found.items())
        print(f"{folder.parent.name:<18} {folder.name:<28} {time:6.0f} s  {words}")
    if len(folders) != args.runs:
        failed.append(f"{len(folders)} runs in {args.out}, not {args.runs}")
    for line in failed:
        print(f"failed: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
