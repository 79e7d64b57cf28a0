#!/usr/bin/env python3
"""Coupling capacitance from the core's logic lines to its analog nets, from an extracted netlist."""
import argparse
import fnmatch
import re
import sys
from pathlib import Path

# The logic lines are the inner nets of the switch block and of the level shifters, and the shifters'
# own inputs and outputs. Every inner net of the switch block is logic, since its analog nets are all
# ports and take the core's names.
RULE = ("Logic lines: every net named xswitches_* or xshift_*, and ph, phr, pd and range with their _h and _hb "
        "lines. A floating piece of metal, which the extraction ties to ground through a resistor named Rfloat, "
        "is listed as a line too, since it carries a clocked line's edges on to whatever lies beside it. Each "
        "figure is the sum of every capacitor between the two nets, in either order, and the VSS column also "
        "counts capacitors to node 0.")
LOGIC = ("xswitches_*", "xshift_*", "ph", "ph_h", "ph_hb", "phr", "phr_h", "phr_hb", "pd", "pd_h", "pd_hb",
         "range", "range_h", "range_hb")
VICTIMS = (("INP", "inp"), ("INN", "inn"), ("X1", "xmain_x1"), ("N1", "n1"), ("N2", "n2"), ("AP", "ap"),
           ("OUT", "out"))
GROUND = ("vss", "0", "gnd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NODE_COUNT = {"c": 2, "r": 2, "l": 2, "v": 2, "i": 2, "d": 2, "q": 3, "m": 4}


class CouplingError(ValueError):
    pass


# NETLIST
# A scale letter may be followed by F for farads. Any other letter fails, since SPICE would drop it
# silently and a misspelt scale would read as farads.
def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", text.lower())
    if not match:
        raise CouplingError(f"'{text}' is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def cards(path):
    """(line number, text) of each card, continuations joined and comments taken out."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"no netlist at {path}")
    found = []
    for line_number, raw in enumerate(path.read_text().splitlines(), 1):
        text = re.split(r";|\s\$\s", raw, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not found:
                raise CouplingError(f"{path}:{line_number}: continuation with nothing to continue")
            found[-1] = (found[-1][0], found[-1][1] + " " + text[1:].strip())
        else:
            found.append((line_number, text))
    return found


def read(path, cell=None):
    """The nets of one subcircuit (or of a deck with none), its capacitance between each pair of
    nets, keyed by the pair as a frozenset of lower-case names, and its floating nets."""
    nets, pairs, floating = set(), {}, set()
    inside, seen_cell, subcircuits = None, False, 0
    for line_number, text in cards(path):
        where = f"{path}:{line_number}"
        words = text.split()
        first = words[0].lower()
        if first == ".subckt":
            if inside is not None or len(words) < 2:
                raise CouplingError(f"{where}: a .subckt inside another or without a name")
            inside = words[1].lower()
            subcircuits += 1
            if cell is None and subcircuits > 1:
                raise CouplingError(f"{path} holds more than one subcircuit; name the cell")
            if cell is None or inside == cell.lower():
                seen_cell = True
                nets.update(word.lower() for word in words[2:] if "=" not in word)
            continue
        if first == ".ends":
            if inside is None:
                raise CouplingError(f"{where}: .ends outside a subcircuit")
            inside = None
            continue
        if first == ".end":
            break
        if first.startswith("."):
            continue
        if cell is not None and inside != cell.lower():
            continue
        kind = first[0]
        if kind == "c":
            if len(words) < 4:
                raise CouplingError(f"{where}: capacitor '{text}' needs two nets and a value")
            a, b = words[1].lower(), words[2].lower()
            value = words[3].split("=", 1)[1] if words[3].lower().startswith("c=") else words[3]
            try:
                farads = number(value)
            except CouplingError as error:
                raise CouplingError(f"{where}: {error}") from None
            nets.update((a, b))
            if a != b:
                key = frozenset((a, b))
                pairs[key] = pairs.get(key, 0.0) + farads
        elif kind == "x":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            if not terminals:
                raise CouplingError(f"{where}: instance '{text}' has no nets or no model")
            nets.update(word.lower() for word in terminals)
        elif kind in NODE_COUNT:
            count = NODE_COUNT[kind]
            if len(words) < count + 1:
                raise CouplingError(f"{where}: '{text}' has fewer than {count} nets")
            nets.update(word.lower() for word in words[1:count + 1])
            if first.startswith("rfloat"):
                floating.update(word.lower() for word in words[1:3] if word.lower() not in GROUND)
        else:
            raise CouplingError(f"{where}: can't read '{text}'")
    if inside is not None:
        raise CouplingError(f"{path}: {inside} has no .ends")
    if cell is not None and not seen_cell:
        raise CouplingError(f"{path} has no subcircuit {cell}")
    if not pairs:
        raise CouplingError(f"{path} holds no capacitor between two nets")
    return nets, pairs, frozenset(floating)


# TABLE
def is_logic(net):
    return any(fnmatch.fnmatchcase(net, pattern) for pattern in LOGIC)


def table(nets, pairs, floating=frozenset(), victims=VICTIMS):
    """Rows of (line, {victim label: fF}, fF to ground), worst coupling to the inputs first."""
    absent = [net for _, net in victims if net not in nets]
    if absent:
        raise CouplingError(f"no net {', '.join(absent)} in the netlist")
    lines = sorted(net for net in nets if is_logic(net) or net in floating)
    if not lines:
        raise CouplingError("no logic line in the netlist")
    rows = []
    for line in lines:
        to = {label: pairs.get(frozenset((line, net)), 0.0) * 1e15 for label, net in victims}
        ground = sum(pairs.get(frozenset((line, net)), 0.0) for net in GROUND) * 1e15
        rows.append((line, to, ground))
    inputs = [label for label, net in victims if net in ("inp", "inn")] or [victims[0][0]]
    rows.sort(key=lambda row: (-max(row[1][label] for label in inputs), -max(row[1].values()), row[0]))
    return rows


def render(rows, victims=VICTIMS):
    labels = [label for label, _ in victims]
    width = max(len("line"), *(len(row[0]) for row in rows))
    out = [f"{'line':<{width}}" + "".join(f"{label:>9}" for label in labels) + f"{'VSS':>9}"]
    for line, to, ground in rows:
        out.append(f"{line:<{width}}" + "".join(f"{to[label]:9.3f}" for label in labels) + f"{ground:9.3f}")
    totals = {label: sum(row[1][label] for row in rows) for label in labels}
    out.append(f"{'all lines':<{width}}" + "".join(f"{totals[label]:9.3f}" for label in labels)
               + f"{sum(row[2] for row in rows):9.3f}")
    return "\n".join(out)


def over(rows, limits):
    """(line, victim label, fF, limit) for every figure above its victim's limit."""
    return [(line, label, to[label], limit) for line, to, _ in rows for label, limit in limits.items()
            if to[label] > limit]


def victim_list(texts):
    victims = []
    for text in texts:
        label, _, net = text.partition("=")
        victims.append((label, (net or label).lower()))
    return tuple(victims)


def limit_list(texts, victims):
    labels = {label for label, _ in victims}
    limits = {}
    for text in texts:
        label, _, value = text.partition("=")
        if label not in labels:
            raise CouplingError(f"--limit {text}: {label} is not a victim")
        try:
            limits[label] = float(value)
        except ValueError:
            raise CouplingError(f"--limit {text}: '{value}' is not a number of fF") from None
    return limits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, epilog=RULE)
    parser.add_argument("netlist")
    parser.add_argument("--cell", help="subcircuit to read when the netlist holds several")
    parser.add_argument("--victims", nargs="+", metavar="LABEL[=NET]",
                        help="analog nets, default " + " ".join(f"{label}={net}" for label, net in VICTIMS))
    parser.add_argument("--limit", action="append", default=[], metavar="LABEL=FF",
                        help="fail when any logic line couples more than FF to that victim")
    args = parser.parse_args(argv)
    try:
        victims = victim_list(args.victims) if args.victims else VICTIMS
        limits = limit_list(args.limit, victims)
        rows = table(*read(args.netlist, args.cell), victims)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    print(f"Coupling from each logic line, fF, extracted netlist {args.netlist}")
    print(render(rows, victims))
    failed = over(rows, limits)
    for line, label, value, limit in failed:
        print(f"FAIL {line} couples {value:.3f} fF to {label}, above {limit:g} fF")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
