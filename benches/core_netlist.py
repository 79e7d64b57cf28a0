#!/usr/bin/env python3
"""Simulate a deck on a copy of yerzo_core with a null loop cut open or inner nets brought out as ports."""
import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = "yerzo_core"
MOS_MODEL = re.compile(r"sg13_(hv|lv)_(nmos|pmos)", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
# "Transient op started": the operating point failed every stepping method and ngspice took a short
# transient's end as the operating point, where a node held through 1 Mohm has not settled.
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|undefined parameter|transient op started|"
                     r"unable to open|no such vector|is not available|could not find|too (few|many) parameters|"
                     r"IC on non-existent node", re.I)


class NetlistError(ValueError):
    pass


@dataclass
class Token:
    line: int
    start: int
    end: int
    text: str


@dataclass
class Statement:
    first: int
    last: int
    tokens: list

    @property
    def words(self):
        return [token.text for token in self.tokens]

    def positional(self):
        """Name, nodes and model or value: the tokens before the first parameter."""
        words = self.words
        for k, word in enumerate(words):
            if "=" in word or word.lower() == "params:" or k + 1 < len(words) and words[k + 1].startswith("="):
                return self.tokens[:k]
        return self.tokens


def value(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise NetlistError(f"'{word}' is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1)


def statements(lines):
    """Every statement with its tokens, continuation lines (+) joined. Comments are skipped."""
    found = []
    for number, line in enumerate(lines):
        stripped = line.lstrip()
        if not stripped or stripped[0] == "*":
            continue
        text = re.split(r"\s\$\s|\s\$$|;", line, maxsplit=1)[0]
        words = [Token(number, match.start(), match.end(), match[0]) for match in re.finditer(r"\S+", text)]
        if stripped[0] == "+":
            if not found:
                raise NetlistError(f"line {number + 1} continues nothing")
            found[-1].last = number
            found[-1].tokens += words[1:] if words[0].text == "+" else [
                Token(number, words[0].start + 1, words[0].end, words[0].text[1:]), *words[1:]]
        else:
            found.append(Statement(number, number, words))
    return found


class Circuit:
    """The netlist's text and its subcircuits, each as the statements between .subckt and .ends."""

    def __init__(self, text):
        self.lines = text.split("\n")
        self.subcircuits = {}
        inside = None
        for statement in statements(self.lines):
            head = statement.words[0].lower()
            if head == ".subckt":
                if inside or len(statement.tokens) < 2:
                    raise NetlistError(f"line {statement.first + 1}: a .subckt inside a .subckt, or with no name")
                inside = statement.words[1].lower()
                if inside in self.subcircuits:
                    raise NetlistError(f"{statement.words[1]} is defined twice")
                self.subcircuits[inside] = [statement]
            elif head == ".ends":
                if not inside:
                    raise NetlistError(f"line {statement.first + 1}: .ends without .subckt")
                inside = None
            elif inside:
                self.subcircuits[inside].append(statement)
        if inside:
            raise NetlistError(f".subckt {inside} has no .ends")

    def subcircuit(self, name):
        if name.lower() not in self.subcircuits:
            raise NetlistError(f"the netlist has no .subckt {name}")
        return self.subcircuits[name.lower()]

    def ports(self, name):
        return [token.text for token in self.subcircuit(name)[0].positional()[2:]]

    def elements(self, name):
        """(statement, nodes, model) of each element. The model of a device with a value is None."""
        found = []
        for statement in self.subcircuit(name)[1:]:
            head = statement.words[0]
            if head.startswith("."):
                continue
            positional = statement.positional()
            letter = head[0].upper()
            if letter in "XMQ":
                nodes, model = positional[1:-1], positional[-1].text if len(positional) > 2 else None
                if model and model.lower() in self.subcircuits and len(nodes) != len(self.ports(model)):
                    raise NetlistError(f"line {statement.first + 1}: {head} has {len(nodes)} nodes and {model} {len(self.ports(model))} ports")
                found.append((statement, nodes, model))
            else:
                found.append((statement, positional[1:3], None))
        return found

    def is_flat(self, name):
        return not any(model and model.lower() in self.subcircuits for _, _, model in self.elements(name))

    def uses(self, name, net):
        """The kinds of terminal that the net reaches inside the subcircuit: 'gate', 'other'."""
        kinds = set()
        for _, nodes, model in self.elements(name):
            for position, node in enumerate(nodes):
                if node.text.lower() != net.lower():
                    continue
                if model and model.lower() in self.subcircuits:
                    kinds |= self.uses(model, self.ports(model)[position])
                elif model and MOS_MODEL.fullmatch(model):
                    kinds.add("gate" if position == 1 else "other")
                else:
                    kinds.add("other")
        return kinds

    def nets(self, name):
        return {node.text.lower() for _, nodes, _ in self.elements(name) for node in nodes} | {
            port.lower() for port in self.ports(name)}


def edit(lines, changes):
    """Replace tokens in place, the last in a line first, so earlier positions still hold."""
    lines = list(lines)
    for token, text in sorted(changes, key=lambda change: (change[0].line, change[0].start), reverse=True):
        line = lines[token.line]
        lines[token.line] = line[:token.start] + text + line[token.end:]
    return lines


def core_copy(text, cut=None, expose=()):
    """The netlist with yerzo_core changed: the gates on the net cut renamed NET_CUT, and the net,
    NET_CUT and every exposed net added to the end of its ports, in that order."""
    circuit = Circuit(text)
    ports = [port.lower() for port in circuit.ports(CORE)]
    nets = circuit.nets(CORE)
    changes, added = [], []

    if cut:
        cut_name = f"{cut}_CUT"
        if cut.lower() not in nets:
            raise NetlistError(f"{CORE} has no net {cut}")
        if cut.lower() in ports:
            raise NetlistError(f"{cut} is already a port of {CORE}")
        if cut_name.lower() in nets:
            raise NetlistError(f"{CORE} already has a net {cut_name}")
        for statement, nodes, model in circuit.elements(CORE):
            for position, node in enumerate(nodes):
                if node.text.lower() != cut.lower():
                    continue
                if model and model.lower() in circuit.subcircuits:
                    inner = circuit.uses(model, circuit.ports(model)[position])
                    if inner == {"gate"}:
                        changes.append((node, cut_name))
                    elif "gate" in inner:
                        raise NetlistError(f"{statement.words[0]} takes {cut} to gates and to other terminals, so it can't be cut at the instance")
                elif model and MOS_MODEL.fullmatch(model) and position == 1:
                    changes.append((node, cut_name))
        if not changes:
            raise NetlistError(f"no gate of {CORE} is on {cut}")
        added += [cut, cut_name]

    for net in expose:
        if net.lower() not in nets:
            raise NetlistError(f"{CORE} has no net {net}")
        if net.lower() in ports or net.lower() in (name.lower() for name in added):
            raise NetlistError(f"{net} is already a port of {CORE}")
        added.append(net)

    head = circuit.subcircuit(CORE)[0].positional()[-1]
    changes.append((head, head.text + "".join(f" {net}" for net in added)))
    return "\n".join(edit(circuit.lines, changes))


def wiring(text, net):
    """Sum of the capacitors in yerzo_core between the net and any other net, in farad."""
    circuit = Circuit(text)
    if net.lower() not in circuit.nets(CORE):
        raise NetlistError(f"{CORE} has no net {net}")
    total = 0.0
    for statement, nodes, model in circuit.elements(CORE):
        names = [node.text.lower() for node in nodes]
        parameters = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in statement.words if "=" in word}
        if statement.words[0][0].upper() == "C":
            if len(statement.positional()) < 4 and "c" not in parameters:
                raise NetlistError(f"line {statement.first + 1}: capacitor {statement.words[0]} has no value")
            size = statement.positional()[3].text if len(statement.positional()) > 3 else parameters["c"]
        elif model and model.lower() == "cparasitic":
            names = names[:2]
            if "c" not in parameters:
                raise NetlistError(f"line {statement.first + 1}: {statement.words[0]} has no c=")
            size = parameters["c"]
        else:
            continue
        if net.lower() in names[:2] and names[0] != names[1]:
            total += value(size.strip("{}'\""))
    return total


def flat_names(deck, instances):
    """The node xcore.x1.n of the schematic is xcore.x1_n in a flat core, as signoff names it in decks."""
    for instance in instances:
        deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                      lambda match: match[1] + match[2].replace(".", "_"), deck)
    return deck


def inline(text, root, parents=()):
    """The deck with $ROOT filled in and the project's own .include files read in."""
    lines = []
    for line in text.replace("$ROOT", str(root)).split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        path = Path(match[1]) if match else None
        if path and path.is_relative_to(root):
            if not path.is_file():
                raise NetlistError(f"no file {path} to include")
            if path in parents:
                raise NetlistError(f"{path} includes itself")
            lines.append(inline(path.read_text(), root, (*parents, path)))
        else:
            lines.append(line)
    return "\n".join(lines)


def read_netlist(path, parents=()):
    """The netlist with every file that it includes read in, as signoff includes a netlist given by path."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    if path in parents:
        raise NetlistError(f"{path} includes itself")
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        lines.append(read_netlist(path.parent / match[1], (*parents, path)) if match else line)
    return "\n".join(lines)


def figures_asked(deck):
    return list(dict.fromkeys(re.findall(r'(?im)^\s*echo\s+"?\s*([A-Za-z_]\w*)\s*=', deck)))


def figures_found(output, names):
    """The last number printed under each name. A name with no number is an error."""
    found = {}
    for name in names:
        printed = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", output)
        if not printed or not NUMBER.fullmatch(printed[-1]):
            raise NetlistError(f"the run printed no number for {name}")
        found[name] = float(printed[-1])
    return found


def environment(name):
    if not os.environ.get(name):
        raise NetlistError(f"${name} is not set; this runs as a command bench under signoff")
    return os.environ[name]


def parameter_lines(names):
    """A .param line for each name, from signoff's SIGNOFF_<NAME>, to follow the deck's defaults."""
    lines = []
    for name in names:
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise NetlistError(f"'{name}' is not a parameter name")
        setting = environment(f"SIGNOFF_{name.upper()}")
        value(setting)
        lines.append(f".param {name}={setting}")
    return lines


def run(deck_path, cut, expose, wiring_net, parameters=()):
    netlist = read_netlist(environment("SIGNOFF_NETLIST"))
    header = Path(environment("SIGNOFF_HEADER"))
    folder = Path(environment("SIGNOFF_DIR"))
    changed = core_copy(netlist, cut, expose)
    (folder / "core_netlist.spice").write_text(changed)

    title, _, body = Path(deck_path).read_text().partition("\n")
    body = inline(body, ROOT)
    if Circuit(netlist).is_flat(CORE):
        instances = re.findall(rf"(?im)^(x\S*)\s.*\s{CORE}\s*$", body)
        body = flat_names(body, instances)
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    settings = "".join(f"{line}\n" for line in parameter_lines(parameters))
    (folder / "run.sp").write_text(f"{title}\n.include \"{header}\"\n.include \"core_netlist.spice\"\n{body}\n{settings}.end\n")

    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    failures = [line.strip() for line in done.stdout.split("\n") if FAILURE.search(line)]
    if done.returncode or failures:
        raise NetlistError(f"ngspice failed ({(failures or [f'exit code {done.returncode}'])[0]}); see {folder / 'run.log'}")

    found = figures_found(done.stdout, figures_asked(body))
    if "Transient op finished" in done.stdout:
        print("note: the operating point converged only through ngspice's transient fallback")
    if ignored := re.findall(r"Nodeset on non-existent node - ([^,\s]+)", done.stdout + done.stderr):
        print(f"note: ngspice ignored the nodesets of {', '.join(dict.fromkeys(ignored))}, which the core does not have")
    if wiring_net:
        found[f"c_{wiring_net.lower()}_wiring_ff"] = wiring(netlist, wiring_net) * 1e15
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="deck body: title line, then the bench around Xcore")
    parser.add_argument("--cut", help="net whose gates are cut off as NET_CUT")
    parser.add_argument("--expose", action="append", default=[], help="inner net to add as a port")
    parser.add_argument("--wiring", help="net whose wiring capacitance is printed as c_NET_wiring_ff")
    parser.add_argument("--param", action="append", default=[],
                        help="deck parameter set from signoff sim --at, after the deck's own default")
    args = parser.parse_args()
    try:
        found = run(args.deck, args.cut, args.expose, args.wiring, args.param)
    except (NetlistError, OSError) as error:
        print(f"core_netlist: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
