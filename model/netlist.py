"""SPICE netlist reading: subcircuits, their capacitors and devices."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import ModelError

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    """A SPICE number with its scale suffix (1.5p, 1meg, 30f)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {word!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: float = 0.0
    params: dict = field(default_factory=dict)


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list

    def capacitors(self):
        """Plain capacitors (C lines) as (node, node, farads)."""
        return [(e.nodes[0], e.nodes[1], e.value) for e in self.elements if e.name[0] in "cC"]

    def instances(self, model):
        """Subcircuit calls (X lines) of one model or cell name."""
        return [e for e in self.elements if e.name[0] in "xX" and e.model.lower() == model.lower()]


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _element(words):
    name = words[0]
    params = {}
    positional = []
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if equals:
            params[key.lower()] = value.strip("'\"")
        else:
            positional.append(word)
    if name[0] in "cCrR":
        if len(positional) < 3:
            raise ModelError(f"element without a value: {' '.join(words)}")
        return Element(name, positional[:2], value=spice_number(positional[2]), params=params)
    if name[0] in "xX":
        if len(positional) < 2:
            raise ModelError(f"subcircuit call without nodes: {' '.join(words)}")
        return Element(name, positional[:-1], model=positional[-1], params=params)
    return Element(name, positional, params=params)


def read_subcircuits(path):
    """Every .subckt of a file, by lower-case name. xschem's commented top lines are read too."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    text = re.sub(r"(?m)^\*\*(\.subckt|\.ends)", r"\1", path.read_text())
    found = {}
    current = None
    for line in logical_lines(text):
        # parameters after the ports (area=1) are not ports
        words = [word for word in line.split()]
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise ModelError(f"{path}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None and not head.startswith("."):
            current.elements.append(_element(words))
    if current is not None:
        raise ModelError(f"{path}: .subckt {current.name} has no .ends")
    return found


def subcircuit(path, name):
    """One subcircuit of a file."""
    cells = read_subcircuits(path)
    if name.lower() not in cells:
        raise ModelError(f"{path}: no subcircuit {name}")
    return cells[name.lower()]


def top_elements(path):
    """Elements outside any subcircuit (a bench fixture)."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    depth = 0
    elements = []
    for line in logical_lines(path.read_text()):
        head = line.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head == ".ends":
            depth -= 1
        elif depth == 0 and not head.startswith("."):
            elements.append(_element(line.split()))
    return elements


def element_value(elements, name):
    """The value of a named R or C element."""
    for element in elements:
        if element.name.lower() == name.lower():
            return element.value
    raise ModelError(f"no element {name}")


def deck_params(path):
    """The .param assignments of a deck, as text."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    params = {}
    for line in logical_lines(path.read_text()):
        if line.lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                params[key.lower()] = value
    return params
