#!/usr/bin/env python3
"""Peak voltages between the terminals of every sg13_hv device in the macro, against a fixed limit
or against VDDA at each time point."""
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMIT_V = 3.3
MOS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
KIT_LEAVES = {"rppd", "cap_cmim", "cparasitic"}
GROUND = {"0", "gnd"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class StressError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str
    params: dict
    where: str


@dataclass(frozen=True)
class Device:
    name: str
    cell: str
    kind: str
    w_um: float
    l_um: float
    ng: int
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass(frozen=True)
class Stress:
    device: Device
    vgs: float
    vgd: float
    vds: float
    at: float

    def over(self, limit=LIMIT_V):
        return max(abs(self.vgs), abs(self.vgd), abs(self.vds)) > limit


@dataclass(frozen=True)
class Headroom:
    device: Device
    pair: str
    over: float
    at: float


# SPICE READING
def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise StressError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def logical_lines(path):
    """(line number, text) of each card, with continuations joined and comments taken out."""
    cards = []
    for number_, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not cards:
                raise StressError(f"{path}:{number_}: continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + text[1:].strip())
        else:
            cards.append((number_, text))
    return cards


def instance(text, where):
    words = text.split()
    params = {}
    while words and "=" in words[-1]:
        key, _, value = words.pop().partition("=")
        params[key.lower()] = value
    if len(words) < 3:
        raise StressError(f"{where}: '{text}' has no nets or no model")
    return Instance(words[0].lower(), tuple(word.lower() for word in words[1:-1]), words[-1].lower(), params, where)


def read_netlist(paths):
    """Subcircuits by name, each (ports, instances), and the instances outside any subcircuit."""
    subcircuits, top, inside = {}, [], None
    for path in paths:
        for line_number, text in logical_lines(path):
            where = f"{path}:{line_number}"
            first = text.split()[0].lower()
            if first == ".subckt":
                words = text.split()
                if inside is not None or len(words) < 2:
                    raise StressError(f"{where}: a .subckt inside {inside} or without a name")
                inside = words[1].lower()
                if inside in subcircuits:
                    raise StressError(f"{where}: {inside} is defined twice")
                subcircuits[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif first == ".ends":
                if inside is None:
                    raise StressError(f"{where}: .ends outside a subcircuit")
                inside = None
            elif first == ".end":
                break
            elif first[0] == "x":
                (subcircuits[inside][1] if inside else top).append(instance(text, where))
            elif inside is not None or first[0] != ".":
                raise StressError(f"{where}: can't read '{text}'")
        if inside is not None:
            raise StressError(f"{path}: {inside} has no .ends")
    return subcircuits, top


# FLATTENING
def flatten(subcircuits, top, cell_name=""):
    """Every sg13_hv device under the top instances, with hierarchical names and nets as ngspice gives them."""
    devices = []

    def walk(path, cell, instances, nets):
        for part in instances:
            name = f"{path}.{part.name}" if path else part.name
            mapped = tuple(net if net in GROUND else nets.get(net, f"{path}.{net}" if path else net) for net in part.nets)
            if part.model in MOS:
                if len(mapped) != 4:
                    raise StressError(f"{part.where}: {part.name} has {len(mapped)} nets, not drain, gate, source and bulk")
                try:
                    width, length = number(part.params["w"]) * 1e6, number(part.params["l"]) * 1e6
                except KeyError as missing:
                    raise StressError(f"{part.where}: {part.name} has no {missing.args[0]}") from None
                fingers = int(number(part.params.get("ng", "1")))
                devices.append(Device(name, cell, MOS[part.model], width, length, fingers, *mapped))
            elif part.model in subcircuits:
                ports, inner = subcircuits[part.model]
                if len(ports) != len(mapped):
                    raise StressError(f"{part.where}: {part.name} gives {len(mapped)} nets to {part.model}, which has {len(ports)} ports")
                walk(name, part.model, inner, dict(zip(ports, mapped)))
            elif part.model not in KIT_LEAVES and not part.model.startswith("sg13g2_"):
                raise StressError(f"{part.where}: {part.name} is an instance of {part.model}, which no file defines")

    walk("", cell_name, top, {})
    if not devices:
        raise StressError("no sg13_hv device under the top instances")
    return devices


def of_cell(devices, cell):
    chosen = [device for device in devices if device.cell == cell.lower()]
    if not chosen:
        raise StressError(f"no sg13_hv device sits directly in {cell}")
    return chosen


def nets_of(devices, flat=None):
    """Every net but ground; with flat (an instance's path), the nets below that instance are named
    as in its flat extracted netlist."""
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)} - GROUND
    if flat:
        prefix = flat.lower() + "."
        nets = {prefix + net[len(prefix):].replace(".", "_") if net.startswith(prefix) else net for net in nets}
    return sorted(nets)


# RECORD
def read_raw(path):
    """Names (lower case) and a points-by-names array of an ngspice binary raw file of real data."""
    path = Path(path)
    if not path.is_file():
        raise StressError(f"no record at {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^(Flags|No\. Variables|No\. Points): *(.*)$", header))
    if fields.get("Flags", "").strip() != "real":
        raise StressError(f"{path} holds no real data (Flags: {fields.get('Flags')})")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path} has no variable or point count") from None
    names = re.findall(r"(?m)^\t\d+\t(\S+)\t", header.split("Variables:", 1)[-1])
    if len(names) != count:
        raise StressError(f"{path} lists {len(names)} variables, not {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != count * points * 8 or points < 2:
        raise StressError(f"{path} holds {len(body)} bytes, not {points} points of {count} variables")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path} holds a value that is not finite")
    return [name.lower() for name in names], values


def time_of(names, values):
    if not names or names[0] != "time":
        raise StressError("the record's first variable is not time")
    if np.any(np.diff(values[:, 0]) <= 0):
        raise StressError("time does not increase in the record")
    return values[:, 0]


def node_voltages(names, values):
    voltages = {}
    for column, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match[1]] = values[:, column]
    return voltages


def flat_names(net):
    """The net's name as the record may hold it: as given, then with the levels below each instance
    joined by underscores, as in a flat extracted netlist (xcore.x1.n becomes xcore.x1_n)."""
    parts = net.split(".")
    return [".".join(parts[:k]) + ("." if k else "") + "_".join(parts[k:]) for k in range(len(parts) - 1, -1, -1)]


def wave(voltages, net, device, length):
    if net in GROUND:
        return np.zeros(length)
    for name in flat_names(net):
        if name in voltages:
            return voltages[name]
    raise StressError(f"the record has no voltage of net {net}, a terminal of {device.name}")


# STRESS
def peak(difference):
    """The value of largest magnitude, with its sign, and its index."""
    index = int(np.argmax(np.abs(difference)))
    return float(difference[index]), index


def stresses(devices, voltages, time):
    if not voltages:
        raise StressError("the record holds no node voltage")
    ground = np.zeros(len(time))

    def volts(device, net):
        return ground if net in GROUND else wave(voltages, net, device, len(time))

    found = []
    for device in devices:
        drain, gate, source = (volts(device, net) for net in (device.drain, device.gate, device.source))
        peaks = [peak(gate - source), peak(gate - drain), peak(drain - source)]
        worst = max(peaks, key=lambda pair: abs(pair[0]))
        found.append(Stress(device, *(value for value, _ in peaks), float(time[worst[1]])))
    return found


# HEADROOM
PAIRS = ("gs", "gd", "ds", "gb", "db", "sb")


def headroom(devices, voltages, time, supply, start=0.0):
    """For each device, the largest voltage between any two of its four terminals less the supply's
    voltage at the same time point, from start on, with the pair (g, d, s, b) and the time."""
    if supply not in voltages:
        raise StressError(f"the record has no voltage of the supply {supply}")
    if time[-1] <= start:
        raise StressError(f"the record ends at {time[-1]:g} s, not after the start at {start:g} s")
    kept = time >= start
    time = time[kept]
    voltages = {net: values[kept] for net, values in voltages.items()}
    found = []
    for device in devices:
        terminal = {letter: wave(voltages, net, device, len(time))
                    for letter, net in zip("dgsb", (device.drain, device.gate, device.source, device.bulk))}
        best = None
        for pair in PAIRS:
            difference = np.abs(terminal[pair[0]] - terminal[pair[1]]) - voltages[supply]
            index = int(np.argmax(difference))
            if best is None or difference[index] > best.over:
                best = Headroom(device, pair, float(difference[index]), float(time[index]))
        found.append(best)
    return found


# TABLE
def table(over, checked, conditions, limit=LIMIT_V):
    heading = f"Device voltages above {limit:g} V"
    lines = [heading, "=" * len(heading), ""]
    lines.append(f"{len(over)} of {checked} sg13_hv devices see more than {limit:g} V between two terminals "
                 f"({conditions}). Peaks are signed, at the simulator's time points.")
    lines.append("")
    if not over:
        return "\n".join(lines) + "\n"
    header = ["Device", "Cell", "Type", "W (um)", "L (um)", "ng", "Vgs peak (V)", "Vgd peak (V)", "Vds peak (V)",
              "Largest at (us)"]
    rows = [[item.device.name, item.device.cell, item.device.kind, f"{item.device.w_um:g}", f"{item.device.l_um:g}",
             str(item.device.ng), f"{item.vgs:.3f}", f"{item.vgd:.3f}", f"{item.vds:.3f}", f"{item.at * 1e6:.3f}"]
            for item in over]
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


# COMMANDS
def devices_of(top, cells):
    return flatten(*read_netlist([*cells, top]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["nets", "check", "headroom"],
                        help="nets: write the .save list; check: list the devices above the limit; "
                             "headroom: print the largest voltage across two terminals less the supply's")
    parser.add_argument("--top", default=str(ROOT / "benches" / "include" / "macro.inc"), help="file with the macro's instance")
    parser.add_argument("--cells", nargs="+", default=sorted(map(str, (ROOT / "cells").glob("*.spice"))))
    parser.add_argument("--cell", help="only the devices placed directly in this subcircuit")
    parser.add_argument("--supply", default="vdda", help="headroom: the supply net the voltages are set against")
    parser.add_argument("--start", type=number, default=0.0, help="headroom: time from which the record is judged (1u, 380n)")
    parser.add_argument("--out", help="nets: the include to write")
    parser.add_argument("--flat", help="nets: instance whose inner nets are named as in its flat extracted netlist")
    parser.add_argument("--raw", help="check, headroom: binary raw file (default $SIGNOFF_DIR/stress.raw)")
    parser.add_argument("--table", help="check: RST table to write (default $SIGNOFF_DIR/device_stress.rst)")
    args = parser.parse_args(argv)
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        devices = devices_of(args.top, args.cells)
        if args.cell:
            devices = of_cell(devices, args.cell)
        if args.command == "nets":
            if not args.out:
                raise StressError("nets needs --out")
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            nets = nets_of(devices, args.flat)
            Path(args.out).write_text("".join(f".save v({net})\n" for net in nets))
            print(f"{len(nets)} nets of {len(devices)} devices in {args.out}")
            return 0
        names, values = read_raw(args.raw or run / "stress.raw")
        voltages, time = node_voltages(names, values), time_of(names, values)
        if args.command == "headroom":
            found = headroom(devices, voltages, time, args.supply.lower(), args.start)
        else:
            found = stresses(devices, voltages, time)
    except StressError as error:
        print(f"stress {args.command} failed: {error}", file=sys.stderr)
        return 1
    if args.command == "headroom":
        worst = max(found, key=lambda item: item.over)
        print(f"largest against {args.supply}: {worst.device.name} {worst.pair} at {worst.at * 1e9:.3f} ns")
        print(f"headroom_devices = {len(found)}")
        print(f"over_{args.supply.lower()}_v = {worst.over:.4f}")
        return 0
    over = [item for item in found if item.over()]
    conditions = f"corner {os.environ['SIGNOFF_CORNER']}" if "SIGNOFF_CORNER" in os.environ else "record " + str(args.raw)
    Path(args.table or run / "device_stress.rst").write_text(table(over, len(found), conditions))
    print(f"stress_devices = {len(found)}")
    print(f"stress_over_limit = {len(over)}")
    for name, pick in (("vgs", lambda item: item.vgs), ("vgd", lambda item: item.vgd), ("vds", lambda item: item.vds)):
        print(f"stress_peak_{name}_v = {max((abs(pick(item)) for item in found)):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
