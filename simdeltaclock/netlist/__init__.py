"""Netlists and benches from the Jinja2 templates"""

from pathlib import Path

import jinja2

from simdeltaclock.config import ROOT, load_design, load_spec

CELLS = ("ota",)
BENCHES = ("ota",)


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
            path.write_text(render(kind, name, spec, design, root))
            written.append(path)
    return written
