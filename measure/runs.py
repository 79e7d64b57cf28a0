"""Figures that one bench run printed, read back from its run folder."""
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TROUBLE = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|wake measurement failed|check failed",
                     re.IGNORECASE)


class RunError(ValueError):
    pass


def folder_name(corner, changes=(), sample=None):
    """The folder that signoff sim gives a run: corner, NAME=VALUE changes and sample, non-word characters as _."""
    words = " ".join([corner, *(f"{name}={value}" for name, value in changes), *([f"sample {sample}"] if sample else [])])
    return re.sub(r"[^\w.+-]", "_", words)


def figures(folder, names):
    """{name: value} for each name, from run.log and post.log. Any missing, repeated or garbled figure fails."""
    folder = Path(folder)
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise RunError(f"{folder} has no run.log")
    text = "\n".join(log.read_text(errors="replace") for log in logs if log.is_file())
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise RunError(f"{folder}: {trouble[0]}")
    found = {}
    for name in names:
        lines = re.findall(rf"(?im)^{re.escape(name)} *= *(.*?) *$", text)
        if not lines:
            raise RunError(f"{folder} printed no {name}")
        if len(lines) > 1:
            raise RunError(f"{folder} printed {name} {len(lines)} times")
        if not re.fullmatch(NUMBER, lines[0]):
            raise RunError(f"{folder} printed {name} = {lines[0]!r}, not a number")
        found[name] = float(lines[0])
    return found


def seconds(folder):
    """ngspice's time: from its log's creation to its last write.

    signoff writes every deck of a sweep at the start and opens a log only when a core is free, so
    the deck's time would count the wait for a core.
    """
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise RunError(f"{folder} has no run.log")
    born = subprocess.run(["stat", "-c", "%W", str(log)], capture_output=True, text=True)
    if born.returncode != 0 or not born.stdout.strip().isdigit() or int(born.stdout) == 0:
        raise RunError(f"the file system gives no creation time of {log}")
    return log.stat().st_mtime - int(born.stdout)
