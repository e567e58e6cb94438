#!/usr/bin/env python3
"""midcol netlist reader for benches that find devices by their nets"""

import re
from pathlib import Path

# Kit devices that the benches look up, with their terminals in order and
# the name of the element inside the kit's subcircuit
MOS_MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", "sky130_fd_pr__nfet_05v0_nvt")
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# Instances of midcol_colproc's schematic, whose nets its extraction keeps as xsh_bot_r
FLATTENED_PREFIX = re.compile(r"^(xsh|xdds)_")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def tokens_of(line):
    """Fields of an element line, keeping quoted and braced expressions whole."""
    text = re.sub(r"\s*=\s*", "=", line)
    tokens = []
    current = ""
    depth = 0
    quoted = False
    for char in text:
        if char == "'":
            quoted = not quoted
        elif char == "{" and not quoted:
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
        if char.isspace() and not quoted and depth == 0:
            if current:
                tokens.append(current)
            current = ""
        else:
            current += char
    if quoted or depth:
        raise NetlistError(f"unbalanced quote or brace: {line!r}")
    if current:
        tokens.append(current)
    return tokens


class Element:
    """One element line: its name, nodes, model or subcircuit, and parameters."""

    def __init__(self, line):
        tokens = tokens_of(line)
        self.name = tokens[0]
        positional = [token for token in tokens[1:] if "=" not in token]
        self.params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        kind = self.name[0]
        if kind == "x":
            if len(positional) < 2:
                raise NetlistError(f"instance without nodes and subcircuit: {line!r}")
            self.nodes, self.model = positional[:-1], positional[-1]
        elif kind in "cr":
            if len(positional) < 2:
                raise NetlistError(f"two-terminal element without nodes: {line!r}")
            self.nodes, self.model = positional[:2], None
        else:
            self.nodes, self.model = positional, None


class Netlist:
    """Subcircuits and top-level elements of a deck and the files it includes."""

    def __init__(self, texts):
        self.subckts = {}
        self.top = []
        for text in texts:
            self._read(text)

    @classmethod
    def from_deck(cls, deck_text, skip=()):
        """Read a deck and the files it includes, except those named in skip."""
        texts = [deck_text]
        seen = set()
        pending = [deck_text]
        while pending:
            text = pending.pop()
            for line in text.splitlines():
                fields = line.split()
                if len(fields) == 2 and fields[0].lower() == ".include":
                    path = Path(fields[1].strip("\"'"))
                    if str(path) in skip or path in seen:
                        continue
                    seen.add(path)
                    try:
                        included = path.read_text()
                    except OSError as error:
                        raise NetlistError(f"cannot read {path}: {error}")
                    texts.append(included)
                    pending.append(included)
        return cls(texts)

    def _read(self, text):
        current = None
        control = False
        for line in logical_lines(text):
            if line.startswith(".control"):
                control = True
            elif line.startswith(".endc"):
                control = False
            elif control:
                continue
            elif line.startswith(".subckt"):
                fields = line.split()
                if len(fields) < 2:
                    raise NetlistError(f"subcircuit without a name: {line!r}")
                current = {"ports": [field for field in fields[2:] if "=" not in field], "elements": []}
                self.subckts[fields[1]] = current
            elif line.startswith(".ends"):
                current = None
            elif line.startswith("."):
                continue
            else:
                (current["elements"] if current else self.top).append(Element(line))

    def subckt_of(self, path):
        """Subcircuit name of an instance path such as xcol.xproc."""
        elements = self.top
        name = None
        for part in path.split("."):
            match = [element for element in elements if element.name == part]
            if len(match) != 1 or match[0].model not in self.subckts:
                raise NetlistError(f"{path}: no instance {part} of a known subcircuit")
            name = match[0].model
            elements = self.subckts[name]["elements"]
        return name

    def element(self, path):
        """The element at an instance path such as xamp.xmr1."""
        parent, _, name = path.rpartition(".")
        elements = self.subckts[self.subckt_of(parent)]["elements"] if parent else self.top
        match = [element for element in elements if element.name == name]
        if len(match) != 1:
            raise NetlistError(f"{path}: no element {name}")
        return match[0]

    def net(self, path):
        """Name of a schematic net path (xproc.xsh.bot_r) in this netlist, flattened where extracted."""
        parts = path.split(".")
        prefix = []
        elements = self.top
        subckt = None
        while len(parts) > 1:
            match = [element for element in elements if element.name == parts[0]]
            if len(match) != 1 or match[0].model not in self.subckts:
                break
            subckt = match[0].model
            elements = self.subckts[subckt]["elements"]
            prefix.append(parts.pop(0))
        local = "_".join(parts)
        if subckt is None or local not in self.nets(subckt):
            raise NetlistError(f"no net {path} in the netlist")
        return ".".join(prefix + [local])

    def nets(self, subckt):
        found = set(self.subckts[subckt]["ports"])
        for element in self.subckts[subckt]["elements"]:
            found.update(element.nodes)
        return found

    def devices(self, path, models):
        """Kit devices of the given models under an instance path, as (path, element, local nets)."""
        found = []

        def walk(prefix, subckt):
            for element in self.subckts[subckt]["elements"]:
                if element.model in models:
                    nets = [normalise(node) for node in element.nodes]
                    found.append((f"{prefix}.{element.name}", element, nets))
                elif element.model in self.subckts:
                    walk(f"{prefix}.{element.name}", element.model)

        walk(path, self.subckt_of(path))
        return found

    def mos(self, path, gates, channel=None):
        """MOS devices under path whose gate is one of gates and, if given, whose channel joins channel."""
        found = []
        for device_path, element, nets in self.devices(path, MOS_MODELS):
            drain, gate, source = nets[:3]
            if gate not in gates:
                continue
            if channel is not None and {drain, source} != set(channel):
                continue
            found.append((device_path, element))
        return found

    def capacitors(self, path, plates):
        """MIM units and plain capacitors under path between the two plates, either way round."""
        found = []
        for device_path, element, nets in self.devices(path, (MIM_MODEL,)):
            if set(nets[:2]) == set(plates):
                found.append(f"@c.{device_path}.c1[capacitance]")

        def walk(prefix, subckt):
            for element in self.subckts[subckt]["elements"]:
                if element.name.startswith("c") and element.model is None:
                    if {normalise(node) for node in element.nodes} == set(plates):
                        found.append(f"@c.{prefix}.{element.name}[capacitance]")
                elif element.model in self.subckts:
                    walk(f"{prefix}.{element.name}", element.model)

        walk(path, self.subckt_of(path))
        return found


def normalise(net):
    """A leaf cell's local net name, whether it sits in its own subcircuit or flattened as xsh_bot_r."""
    return FLATTENED_PREFIX.sub("", net)


def vector(path, element, quantity):
    """ngspice's vector of a quantity of a kit MOS device at an instance path."""
    return f"@m.{path}.m{element.model}[{quantity}]"


def instance_of(noise_name):
    """Instance path and model of a MOS noise source such as m.xamp.xmr1.msky130_fd_pr__nfet_g5v0d10v5."""
    match = re.match(r"^m\.(.+)\.m(sky130_fd_pr__[a-z0-9_]+)$", noise_name)
    if not match:
        return None, None
    return match.group(1), match.group(2)
