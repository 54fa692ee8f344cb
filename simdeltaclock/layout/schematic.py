"""The devices of a cell as its schematic holds them, rendered from the design file"""

import re
from dataclasses import dataclass

from simdeltaclock.layout.magic import LayoutError

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}  # to um


@dataclass
class Element:
    name: str
    model: str
    nodes: list
    values: dict  # w and l in um, ng as int


def number(text):
    """A SPICE length in um: 8.0u, 0.5u, 500n."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([unpm]?)", text.strip().lower())
    if not match:
        raise LayoutError(f"'{text}' is no length")
    return float(match[1]) * SCALE[match[2]]


def read(text, cell):
    """{name: Element} of the subcircuit cell, and its ports."""
    elements, ports, inside = {}, None, False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            model = nodes.pop()
            sizes = {"w": number(values["w"]), "l": number(values["l"])} if "w" in values else {}
            if "ng" in values:
                sizes["ng"] = int(values["ng"])
            elements[words[0]] = Element(words[0], model, nodes, sizes)
    if ports is None:
        raise LayoutError(f"the schematic has no subcircuit {cell}")
    return elements, ports
