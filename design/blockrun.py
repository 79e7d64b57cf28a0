#!/usr/bin/env python3
"""Run a block testbench at one crossing of process, supply and temperature, outside signoff."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = f"{PDK_ROOT}/ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def corner_lines(args):
    tag = "_mismatch" if args.seed is not None else ""
    lines = [
        f"* crossing {args.process} {args.vdda} V {args.vddd} V {args.temp} C res {args.res} cap {args.cap}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{args.process}{tag}",
        f".lib {MODELS}/cornerMOShv.lib mos_{args.process}{tag}",
        f".lib {MODELS}/cornerRES.lib res_{args.res}{tag}",
        f".lib {MODELS}/cornerCAP.lib cap_{args.cap}{tag}",
        f".temp {args.temp}",
        f".param vdd={args.vdda} vddd={args.vddd}",
        ".option num_threads=1",
    ]
    if args.seed is not None:
        lines.append(f".option seed={args.seed}")
    return "\n".join(lines) + "\n"


def inline(text):
    """Expand .include lines under $ROOT and fill in $ROOT, as signoff does for a deck."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].startswith("$ROOT/"):
            lines.append(inline((ROOT / fields[1][len("$ROOT/"):]).read_text()))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="deck that includes corner.inc and cells.inc")
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdda", type=float, default=3.3)
    parser.add_argument("--vddd", type=float, default=1.2)
    parser.add_argument("--res", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--cap", default="typ", choices=["typ", "bcs", "wcs"])
    parser.add_argument("--seed", type=int, help="mismatch sample with this seed")
    parser.add_argument("--out", help="run folder (default build/blockrun/BENCH)")
    parser.add_argument("--system", action="store_true",
                        help="a whole-circuit deck written for signoff: prepend the corner and cells, fill in $ROOT")
    args = parser.parse_args()

    bench = Path(args.bench).resolve()
    if not bench.exists():
        sys.exit(f"no bench {bench}")
    run = Path(args.out).resolve() if args.out else ROOT / "build" / "blockrun" / bench.stem
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(Path(SPICEINIT).read_text())
    (run / "corner.inc").write_text(corner_lines(args))
    cells = sorted((ROOT / "cells").glob("*.spice"))
    (run / "cells.inc").write_text("".join(f".include {cell}\n" for cell in cells))
    deck = bench
    if args.system:
        text = inline(bench.read_text())
        title, _, body = text.partition("\n")
        kit_cells = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        deck = run / "run.sp"
        deck.write_text(f"{title}\n.include corner.inc\n.option method=gear reltol=1e-4\n"
                        f".include {kit_cells}\n.include cells.inc\n{body}")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=run, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    print(log[-6000:] if len(log) > 6000 else log)
    sys.exit(1 if result.returncode != 0 else 0)


if __name__ == "__main__":
    main()
