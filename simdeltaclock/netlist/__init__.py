"""Netlists and benches from the Jinja2 templates"""

from pathlib import Path

import re

import jinja2

from simdeltaclock.config import ROOT, load_design, load_spec

# cells and benches: the template each is rendered from, and the integrator it belongs to
CELLS = {"ota1": ("ota", 1), "ota2": ("ota", 2)}
BENCHES = {"ota1": ("ota", 1), "ota2": ("ota", 2), "ota1_dc": ("ota_dc", 1), "ota2_dc": ("ota_dc", 2)}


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


# The OTA benches close the loop at DC with a resistor across each integrating capacitor of this many times the
# resistance at the virtual ground. A larger one multiplies the OTA's offset under mismatch until an output rails.
DC_FEEDBACK = 40


def stage(design, index):
    """The network around the OTA of integrator index: resistors from each virtual ground, feedback C and load."""
    table = design[f"integrator{index}"]
    if index == 1:
        resistors = [("rin", table["rin_ohm"]), ("rdac", table["rdac_ohm"])]
        found = {"cf_pf": table["c1_pf"], "load_pf": table["load_pf"], "rload_ohm": table["rnext_ohm"]}
    else:
        resistors = [("rc", table["rc_ohm"]), ("rdac", table["rdac_ohm"]), ("rk0a", table["rk0_ohm"]), ("rk0b", table["rk0_ohm"])]
        found = {"cf_pf": table["c2_pf"], "load_pf": table["load_pf"], "rload_ohm": None}
    vground = 1 / sum(1 / ohm for _, ohm in resistors)
    return {"resistors": resistors, "rdc_ohm": round(DC_FEEDBACK * vground), **found}


def context(spec, design, index=None):
    """Template variables; with an integrator index, also that OTA as ota, its cell name and its network."""
    devices = spec["devices"]
    values = {
        "spec": spec,
        "modulator": spec["modulator"],
        "nmos": devices["nmos"],
        "pmos": devices["pmos"],
        **design,
    }
    if index is not None:
        values |= {"cell": f"ota{index}", "ota": design[f"ota{index}"], "stage": stage(design, index)}
    return values


def render(kind, name, spec=None, design=None, root=ROOT):
    """A cell (ota1, ota2) or a bench (ota1, ota2, ota1_dc, ota2_dc) as text."""
    spec = spec or load_spec()
    design = design or load_design()
    known = CELLS if kind == "cells" else BENCHES
    if name not in known:
        raise KeyError(f"no {kind} named '{name}' (known: {', '.join(known)})")
    template, index = known[name]
    return environment(root).get_template(f"{kind}/{template}.sp.j2").render(**context(spec, design, index))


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
