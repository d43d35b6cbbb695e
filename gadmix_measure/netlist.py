"""SPICE netlist reader that expands subcircuits into ngspice's hierarchical names."""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .common import MeasureError

GROUND = {"0", "gnd"}
NPN = "npn13g2"

# Subcircuits that the kit's model files define. They are leaves here, because model files
# are never read.
KIT_DEVICES = {
    "rparasitic", "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw",
    "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t",
    "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh", "rppd", "rsil",
    "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap", "sg13_lv_nmos",
    "sg13_lv_pmos",
}


@dataclass
class Line:
    text: str
    where: str


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    where: str = ""

    def signature(self):
        return (self.ports, [(item.name, item.nodes, item.subckt) for item in self.instances])


@dataclass
class Device:
    path: str
    terminals: dict


@dataclass
class Netlist:
    subckts: dict = field(default_factory=dict)
    top: list = field(default_factory=list)
    globals: set = field(default_factory=set)


def strip_comment(text):
    text = text.split(";", 1)[0]
    text = re.split(r"(?:^|\s)\$(?:\s|$)", text, maxsplit=1)[0]
    text = re.split(r"(?:^|\s)//", text, maxsplit=1)[0]
    return text.rstrip()


def tokenize(text, where):
    """Split a card into words, keeping {expressions} and quoted strings whole."""
    text = re.sub(r"\s*=\s*", "=", text.strip())
    words = []
    current = ""
    depth = 0
    quote = None
    for character in text:
        if quote:
            current += character
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
            current += character
        elif character == "{":
            depth += 1
            current += character
        elif character == "}":
            depth -= 1
            if depth < 0:
                raise MeasureError(f"{where}: unbalanced '}}' in {text[:80]!r}")
            current += character
        elif character.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth or quote:
        raise MeasureError(f"{where}: unbalanced brace or quote in {text[:80]!r}")
    if current:
        words.append(current)
    return words


class Reader:
    def __init__(self, root=None, run_folder=None, skip=()):
        self.root = Path(root or ".").resolve()
        self.run_folder = Path(run_folder).resolve() if run_folder else None
        self.skip = {Path(item).resolve() for item in skip}
        kit = os.environ.get("PDK_ROOT")
        self.kit = Path(kit).resolve() if kit else None
        self.active = []

    def resolve(self, name, parent, where):
        name = name.strip("'\"")
        candidate = Path(name)
        if candidate.is_absolute():
            return candidate.resolve()
        bases = [parent.parent]
        if self.run_folder:
            bases.append(self.run_folder)
        bases.append(self.root)
        choices = [(base / candidate).resolve() for base in bases]
        for choice in choices:
            if choice.is_file():
                return choice
        for choice in choices:
            if choice in self.skip:
                return choice
        raise MeasureError(f"{where}: include file {name} not found")

    def is_model_file(self, path):
        in_kit = self.kit is not None and (path == self.kit or self.kit in path.parents)
        return in_kit or path.suffix.lower() == ".lib"

    def physical_lines(self, path, has_title):
        path = Path(path).resolve()
        if not path.is_file():
            raise MeasureError(f"{path}: netlist not found")
        lines = path.read_text(encoding="latin-1").splitlines()
        start = 1 if has_title else 0
        for number, text in enumerate(lines[start:], start + 1):
            yield text, f"{path}:{number}"

    def logical_lines(self, path, has_title=False):
        """Lines of a file with continuations joined, comments dropped and includes expanded."""
        path = Path(path).resolve()
        if path in self.active:
            raise MeasureError(f"{path}: includes itself")
        self.active.append(path)
        in_control = False
        library_section = False
        for text, where in self._joined(path, has_title):
            lowered = text.lower()
            keyword = lowered.split()[0]
            if in_control:
                in_control = keyword != ".endc"
                continue
            if library_section:
                library_section = keyword != ".endl"
                continue
            if keyword == ".control":
                in_control = True
                continue
            if keyword == ".end":
                # ngspice reads on past .end, so the netlist does too
                continue
            if keyword in (".include", ".inc"):
                words = text.split(None, 1)
                if len(words) < 2:
                    raise MeasureError(f"{where}: include without a file name")
                target = self.resolve(words[1].strip(), path, where)
                if self.is_model_file(target) or target in self.skip:
                    continue
                yield from self.logical_lines(target)
                continue
            if keyword == ".lib":
                library_section = len(text.split()) == 2
                continue
            yield Line(text, where)
        self.active.pop()

    def _joined(self, path, has_title):
        pending = None
        for text, where in self.physical_lines(path, has_title):
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if pending is None:
                    raise MeasureError(f"{where}: continuation line with nothing to continue")
                pending = (pending[0] + " " + strip_comment(stripped[1:]), pending[1])
                continue
            if pending and pending[0].strip():
                yield pending
            pending = (strip_comment(stripped), where)
        if pending and pending[0].strip():
            yield pending


def parse_instance(line):
    words = tokenize(line.text, line.where)
    bare = []
    for position, word in enumerate(words[1:], 1):
        if "=" in word:
            if any("=" not in later for later in words[position:]):
                raise MeasureError(f"{line.where}: bare word after parameters in {line.text[:80]!r}")
            break
        bare.append(word)
    if len(bare) < 2:
        raise MeasureError(f"{line.where}: instance needs nodes and a subcircuit name: {line.text[:80]!r}")
    return Instance(name=words[0].lower(), nodes=[node.lower() for node in bare[:-1]],
                    subckt=bare[-1].lower(), where=line.where)


def parse_subckt_header(line):
    words = tokenize(line.text, line.where)
    if len(words) < 2 or "=" in words[1]:
        raise MeasureError(f"{line.where}: .subckt without a name")
    ports = []
    for word in words[2:]:
        if "=" in word or word.lower() == "params:":
            break
        ports.append(word.lower())
    return Subckt(name=words[1].lower(), ports=ports, where=line.where)


def read_netlist(files, root=None, run_folder=None, skip=()):
    """Subcircuits and top-level instances of (path, has_title) files, read in order."""
    netlist = Netlist()
    reader = Reader(root=root, run_folder=run_folder, skip=skip)
    for path, has_title in files:
        stack = []
        for line in reader.logical_lines(path, has_title=has_title):
            keyword = line.text.split()[0].lower()
            if keyword == ".subckt":
                stack.append(parse_subckt_header(line))
            elif keyword == ".ends":
                if not stack:
                    raise MeasureError(f"{line.where}: .ends without .subckt")
                done = stack.pop()
                _define(netlist, done)
            elif keyword == ".global":
                netlist.globals.update(word.lower() for word in line.text.split()[1:])
            elif keyword.startswith("x"):
                instance = parse_instance(line)
                (stack[-1].instances if stack else netlist.top).append(instance)
            elif keyword.startswith(".") or keyword[0].isalpha():
                continue
            else:
                raise MeasureError(f"{line.where}: unparsed line {line.text[:80]!r}")
        if stack:
            raise MeasureError(f"{stack[-1].where}: .subckt {stack[-1].name} has no .ends")
    return netlist


def _define(netlist, subckt):
    known = netlist.subckts.get(subckt.name)
    if known and known.signature() != subckt.signature():
        raise MeasureError(f"{subckt.where}: subcircuit {subckt.name} is also defined differently at {known.where}")
    netlist.subckts.setdefault(subckt.name, subckt)


def devices(netlist, kind=NPN, terminals=("c", "b", "e", "bn")):
    """Every instance of one kit device in the expanded netlist, with ngspice's node names."""
    found = []

    def node_name(node, prefix, ports):
        if node in GROUND:
            return "0"
        if node in netlist.globals:
            return node
        if node in ports:
            return ports[node]
        return f"{prefix}.{node}" if prefix else node

    def expand(instances, prefix, ports, trail):
        for instance in instances:
            path = f"{prefix}.{instance.name}" if prefix else instance.name
            nodes = [node_name(node, prefix, ports) for node in instance.nodes]
            if instance.subckt == kind and kind not in netlist.subckts:
                if len(nodes) != len(terminals):
                    raise MeasureError(f"{instance.where}: {kind} needs {len(terminals)} nodes, "
                                       f"{instance.name} has {len(nodes)}")
                found.append(Device(path=path, terminals=dict(zip(terminals, nodes))))
                continue
            definition = netlist.subckts.get(instance.subckt)
            if definition is None:
                if instance.subckt in KIT_DEVICES:
                    continue
                raise MeasureError(f"{instance.where}: subcircuit {instance.subckt} of {instance.name} is not defined")
            if instance.subckt in trail:
                raise MeasureError(f"{instance.where}: subcircuit {instance.subckt} instantiates itself")
            if len(nodes) != len(definition.ports):
                raise MeasureError(f"{instance.where}: {instance.name} has {len(nodes)} nodes but "
                                   f"{instance.subckt} has {len(definition.ports)} ports")
            expand(definition.instances, path, dict(zip(definition.ports, nodes)),
                   trail + (instance.subckt,))

    expand(netlist.top, "", {}, ())
    return found
