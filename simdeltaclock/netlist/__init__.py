"""Netlists and benches from the Jinja2 templates"""

from pathlib import Path

import re

import jinja2

from simdeltaclock.config import ROOT, load_design, load_spec

CELLS = ("ota",)
BENCHES = ("ota", "ota_dc")


KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim")
INSTANCE = re.compile(r"^\s*x\S+\s+(.*?)\s*$", re.IGNORECASE)


class NetlistError(ValueError):
    """A cell netlist that holds something other than the kit's devices."""


def check_devices(text):
    """Raise unless every element of every subcircuit is a kit device."""
    inside = False
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or line.lstrip().startswith("*") or line.lstrip().startswith("+"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("."):
            raise NetlistError(f"line {number}: control line '{words[0]}' inside a cell")

        # take the model as the last word that is not a parameter
        model = next((word for word in reversed(words[1:]) if "=" not in word), "")
        if not keyword.startswith("x") or model not in KIT_DEVICES:
            raise NetlistError(f"line {number}: '{line.strip()}' is not one of {', '.join(KIT_DEVICES)}")
        count += 1
    if count == 0:
        raise NetlistError("no device found in any subcircuit")
    return count


def environment(root=ROOT):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(root) / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def context(spec, design):
    devices = spec["devices"]
    return {
        "spec": spec,
        "modulator": spec["modulator"],
        "nmos": devices["nmos"],
        "pmos": devices["pmos"],
        **design,
    }


def render(kind, name, spec=None, design=None, root=ROOT):
    spec = spec or load_spec()
    design = design or load_design()
    template = environment(root).get_template(f"{kind}/{name}.sp.j2")
    return template.render(**context(spec, design))


def build(root=ROOT, spec=None, design=None):
    """Write every cell netlist and bench into build/."""
    spec = spec or load_spec(Path(root) / "design" / "spec.toml")
    design = design or load_design(path=Path(root) / "design" / "modulator.toml")
    written = []
    for folder, kind, names in (("netlist", "cells", CELLS), ("benches", "benches", BENCHES)):
        out = Path(root) / "build" / folder
        out.mkdir(parents=True, exist_ok=True)
        for name in names:
            path = out / (f"{name}.spice" if kind == "cells" else f"{name}.sp")
            text = render(kind, name, spec, design, root)
            if kind == "cells":
                check_devices(text)
            path.write_text(text)
            written.append(path)
    return written
