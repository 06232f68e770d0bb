"""Netlist forms of the column."""

import re

COLUMN = "santrip_column"


class NetlistError(ValueError):
    """A netlist that lacks a subcircuit, an instance or a node."""


def subcircuits(text):
    """Return {name: (ports, body lines)} of every subcircuit, names in lower case.

    Continuation lines are joined and comments dropped, so that each body
    line is one whole element.
    """
    lines = []
    for line in text.split("\n"):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line.strip())
    return found


def subcircuit(text, name):
    """Return (ports, body lines) of one subcircuit of a netlist."""
    try:
        return subcircuits(text)[name.lower()]
    except KeyError:
        raise NetlistError(f"the netlist holds no subcircuit {name}") from None


def nodes(line):
    """Nodes of one element line, in the order written."""
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        return words[1:-1]
    if kind == "m":
        return words[1:5]
    return words[1:3]


def instances(body, defined):
    """Return {instance: subcircuit} of the lines of a body that call a defined subcircuit."""
    found = {}
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x" and words[-1].lower() in defined:
            found[words[0].lower()] = words[-1].lower()
    return found


def is_flat(text, name=COLUMN):
    """True when the subcircuit calls no other subcircuit of the netlist, as Magic's extraction writes it."""
    defined = subcircuits(text)
    if name.lower() not in defined:
        raise NetlistError(f"the netlist holds no subcircuit {name}")
    return not instances(defined[name.lower()][1], defined)


def nets(ports, body):
    """Every node name of a subcircuit, in lower case."""
    return {port.lower() for port in ports} | {node.lower() for line in body for node in nodes(line)}


def flat_name(path):
    """A path below the column as a flat extraction names it, xsa.a becoming xsa_a."""
    return "_".join(path.split("."))


class Column:
    """The column subcircuit of a netlist, flat or hierarchical, and the spelling of its inner nodes."""

    def __init__(self, text, name=COLUMN):
        self.name = name.lower()
        self.defined = subcircuits(text)
        self.flat = is_flat(text, name)
        self._nets = {}

    def nets(self, cell):
        if cell not in self._nets:
            self._nets[cell] = nets(*self.defined[cell])
        return self._nets[cell]

    def node(self, path):
        """Return a path below one instance of the column as the netlist spells it.

        A flat column takes xsa.a as xsa_a. The node must exist, because
        ngspice skips an initial condition or a node set on a node it does not know.
        """
        if self.flat:
            spelled = flat_name(path)
            if spelled.lower() not in self.nets(self.name):
                raise NetlistError(f"the flat {self.name} has no node {spelled} (for {path})")
            return spelled
        cell, parts = self.name, path.lower().split(".")
        for instance in parts[:-1]:
            called = instances(self.defined[cell][1], self.defined)
            if instance not in called:
                raise NetlistError(f"{cell} has no instance {instance} (for {path})")
            cell = called[instance]
        if parts[-1] not in self.nets(cell):
            raise NetlistError(f"{cell} has no node {parts[-1]} (for {path})")
        return path

    def probe(self, name, instance):
        """A deck name such as xcol.xsa.a, spelt for this netlist when it lies below `instance`."""
        head, dot, path = name.partition(".")
        return f"{head}.{self.node(path)}" if dot and head.lower() == instance.lower() else name

    def deck(self, text):
        """Return a deck with the inner nodes of every instance of the column spelt for this netlist."""
        names = re.findall(rf"(?im)^(x\w+)\s[^\n]*\s{re.escape(self.name)}\b[^\n]*$", text)
        if not names:
            return text
        probe = re.compile(rf"(?i)(?<![\w.])({'|'.join(map(re.escape, names))})\.(\w+(?:\.\w+)*)")
        lines = text.split("\n")

        # Leave the title and comments as written
        for index, line in enumerate(lines[1:], 1):
            if not line.lstrip().startswith("*"):
                lines[index] = probe.sub(lambda match: f"{match[1]}.{self.node(match[2])}", line)
        return "\n".join(lines)
