#!/usr/bin/env python3
"""Wake-up times of wake_fast with PD falling at several phases of CLK, failing where READY leads settling."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from measure import runs  # noqa: E402
from measure.stress import number  # noqa: E402

NAMES = ["t_settle_us", "t_ready_us", "ready_margin_us"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", help="the --out folder of signoff sim")
    parser.add_argument("--falls", required=True, help="the t_pd_fall values given to signoff sim, with commas")
    parser.add_argument("--clk-period", default="2u")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", default="wake_fast")
    args = parser.parse_args()
    period = number(args.clk_period)
    lines = [f"{'PD falls (us)':>13} {'after CLK rise (ns)':>19} {'settled (us)':>12} {'READY (us)':>10} "
             f"{'READY less settled (us)':>23} {'run (s)':>7}"]
    failed = []
    for fall in args.falls.split(","):
        folder = Path(args.out) / "spec" / args.bench / runs.folder_name(args.corner, [("t_pd_fall", fall)])
        try:
            found, time = runs.figures(folder, NAMES), runs.seconds(folder)
        except runs.RunError as error:
            failed.append(str(error))
            lines.append(f"{number(fall) * 1e6:13.3f}  run failed")
            continue
        phase = number(fall) % period
        lines.append(f"{number(fall) * 1e6:13.3f} {phase * 1e9:19.0f} {found['t_settle_us']:12.2f} {found['t_ready_us']:10.2f} "
                     f"{found['ready_margin_us']:23.2f} {time:7.0f}")
        if found["ready_margin_us"] < 0:
            failed.append(f"PD at {fall}: READY comes {-found['ready_margin_us']:.2f} us before the output settles")
    text = "\n".join(lines) + "\n"
    (Path(args.out).parent / "pd_phase.txt").write_text(text)
    print(text, end="")
    for line in failed:
        print(f"failed: {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
