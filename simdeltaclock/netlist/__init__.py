"""Netlists and benches from the Jinja2 templates"""

from pathlib import Path

import re

import jinja2

from simdeltaclock.config import ROOT, load_design, load_spec

# cells and benches: the template each is rendered from, and the integrator it belongs to
CELLS = {
    "ota1": ("ota", 1),
    "ota2": ("ota", 2),
    "integrator1": ("integrator", 1),
    "integrator2": ("integrator", 2),
    "clock": ("clock", None),
    "comparator": ("comparator", None),
    "retime": ("retime", None),
    "dac": ("dac", None),
    "bias": ("bias", None),
    "modulator": ("modulator", None),
}
# cells that hold others, with the cells that each file must also define, leaves first
HOLDS = {
    "integrator1": ("ota1",),
    "integrator2": ("ota2",),
    "modulator": ("ota1", "ota2", "integrator1", "integrator2", "clock", "comparator", "retime", "dac", "bias"),
}
BENCHES = {"ota1": ("ota", 1), "ota2": ("ota", 2), "ota1_dc": ("ota_dc", 1), "ota2_dc": ("ota_dc", 2), "sndr": ("sndr", None)}


KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "cap_cmim")
INSTANCE = re.compile(r"^\s*x\S+\s+(.*?)\s*$", re.IGNORECASE)


class NetlistError(ValueError):
    """A cell netlist that holds something other than the kit's devices."""


def check_devices(text):
    """Raise unless every element of every subcircuit is a kit device or a subcircuit of the same text."""
    defined = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt ") and len(line.split()) > 1}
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
        if keyword.startswith("x") and model.lower() in defined and "=" not in line:
            continue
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


# The kit's rppd adds a head resistance of this many ohm um at each end (its rzspec). A string of n unit
# segments holds 2 n heads, so one device of the string's resistance is longer than n units.
RPPD_HEAD_OHM_UM = 35.0


def string_length(units, unit):
    """Length of one rppd with the resistance of units unit segments in series."""
    if units != int(units) or units < 1:
        raise ValueError(f"{units!r} unit segments is not a whole number of at least 1")
    head = 2 * RPPD_HEAD_OHM_UM / unit["w_um"]
    body = unit["ohm"] - head
    if not body > 0:
        raise ValueError(f"unit segment of {unit['ohm']} ohm is not above its heads' {head:g} ohm")
    return unit["l_um"] * (units * unit["ohm"] - head) / body


def integrator(design, index):
    """Ports, resistor paths (name, units, source net without its side, length) and capacitor of integrator index."""
    table = design[f"integrator{index}"]
    if index == 1:
        paths = [("in", table["rin_units"], "in"), ("dac", table["rdac_units"], "d")]
        side_um = table["c1_side_um"]
    else:
        paths = [("c", table["rc_units"], "in"), ("dac", table["rdac_units"], "d"), ("k0a", table["rk0_units"], "d"),
                 ("k0b", table["rk0_units"], "k")]
        side_um = table["c2_side_um"]
    unit = design["resistor"]
    paths = [{"name": name, "units": units, "source": source, "length_um": string_length(units, unit)} for name, units, source in paths]
    ports = ["inp", "inn", "dp", "dn"] + (["kp", "kn"] if index == 2 else []) + ["outp", "outn", "vcm", "ibias", "vdd", "vss"]
    return {"paths": paths, "side_um": side_um, "ports": ports, "resistor_unit": unit}


def context(spec, design, index=None, kind="ota"):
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
        values |= {"cell": f"ota{index}", "ota": design[f"ota{index}"], "stage": stage(design, index), "index": index}
        if kind == "integrator":
            values |= integrator(design, index)
    if kind == "sndr":
        from simdeltaclock.bench import sndr

        values |= sndr.context(spec, design)
    return values


def template_text(kind, name, spec, design, root=ROOT):
    """One template rendered alone, without the cells that it holds."""
    known = CELLS if kind == "cells" else BENCHES
    if name not in known:
        raise KeyError(f"no {kind} named '{name}' (known: {', '.join(known)})")
    template, index = known[name]
    return environment(root).get_template(f"{kind}/{template}.sp.j2").render(**context(spec, design, index, template))


def render(kind, name, spec=None, design=None, root=ROOT):
    """A cell or a bench as text; a cell that holds others comes with them, leaves first."""
    spec = spec or load_spec()
    design = design or load_design()
    texts = [template_text(kind, held, spec, design, root) for held in HOLDS.get(name, ()) if kind == "cells"]
    return "\n".join(texts + [template_text(kind, name, spec, design, root)])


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
