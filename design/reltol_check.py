#!/usr/bin/env python3
"""Numerical check: offset_fast at tt with the project's reltol and with one ten times tighter."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "yerzo.toml"


def offset(config):
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "offset_fast", "--corner", "tt",
                             "--samples", "0"], cwd=ROOT, capture_output=True, text=True)
    match = re.search(r"vos_uv=(-?[\d.eE+-]+)", result.stdout)
    if result.returncode != 0 or not match:
        sys.exit(f"offset_fast gave no offset:\n{result.stdout}{result.stderr}")
    return float(match.group(1))


def main():
    text = CONFIG.read_text()
    options = re.search(r'options = "([^"]*)"', text)
    if not options or "reltol=1e-4" not in options.group(1):
        sys.exit("the configuration's spice options no longer hold reltol=1e-4")
    tight = ROOT / "build" / "reltol" / "yerzo_reltol.toml"
    tight.parent.mkdir(parents=True, exist_ok=True)
    tight.write_text(text.replace("reltol=1e-4", "reltol=1e-5"))
    normal_uv, tight_uv = offset(CONFIG), offset(tight)
    print(f"offset_fast tt, reltol 1e-4: vos_uv = {normal_uv:.2f}")
    print(f"offset_fast tt, reltol 1e-5: vos_uv = {tight_uv:.2f}")
    print(f"change = {tight_uv - normal_uv:.2f} uV")


if __name__ == "__main__":
    main()
