"""Layouts drawn by the kit's generators in Magic"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from simdeltaclock import netlist
from simdeltaclock.config import load_spec, read_toml
from simdeltaclock.layout import devices, floorplan, magic, schematic
from simdeltaclock.layout.magic import LayoutError

# each cell and the floorplan it is drawn from
CELLS = {"ota1": "ota", "ota2": "ota"}

__all__ = ["CELLS", "LayoutError", "build", "build_cell"]


def fresh(folder):
    """An empty run folder."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def klayout_python():
    """A Python that has the klayout module: PYTHON_EXE where set, else this one."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def klayout_step(source, target, top, folder):
    """Add EXTBlock with KLayout's Python; raise unless it wrote target."""
    script = Path(__file__).with_name("extblock.py")
    argv = [klayout_python(), str(script), str(source), str(target), top]
    target.unlink(missing_ok=True)
    done = subprocess.run(argv, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=300)
    (folder / "extblock.log").write_text(done.stdout)
    if done.returncode != 0 or not target.is_file():
        raise LayoutError(f"the KLayout step failed on {source} (exit code {done.returncode}); "
                          f"see {folder}/extblock.log")
    return done.stdout


def facts(gds, cell, root, plan=None):
    """What the GDS holds: EXTBlock over each rppd, the labels, and the rings of layout/rings.toml for the cell's plan."""
    rings = read_toml(Path(root) / "layout" / "rings.toml").get("ring", [])
    rings = [ring for ring in rings if ring["cell"] == (plan or cell)]
    script = Path(__file__).with_name("gdsfacts.py")
    argv = [klayout_python(), str(script), str(gds), cell, json.dumps(rings)]
    done = subprocess.run(argv, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    lines = done.stdout.strip().splitlines()
    if done.returncode != 0 or not lines:
        raise LayoutError(f"reading {gds} with KLayout failed: {done.stdout.strip()[-300:]}")
    return json.loads(lines[-1])


def problems(found, ports):
    """What is wrong with a drawn cell, from its facts: a bare rppd, a port with no label on metal, a broken ring."""
    lines = [f"the rppd at {one['at']} um has no EXTBlock over it"
             for one in found["resistors"] if not one["covered"]]
    for port in ports:
        if not any(on for *_, on in found["labels"].get(port, [])):
            lines.append(f"the port {port} has no label on metal")
    lines += [f"{ring['name']}: {problem}" for ring in found["rings"] for problem in ring["problems"]]
    return lines


def build_cell(root, name, design=None, quiet=False):
    """Draw one cell: build/layout/NAME.tcl, Magic's GDS in build/layout/NAME/, then build/gds/NAME.gds."""
    root = Path(root)
    design = design or read_toml(root / "design" / "modulator.toml")
    plan_name = CELLS.get(name, name)
    plan = read_toml(root / "layout" / f"{plan_name}.toml") | {"cell": name}
    layout = root / "build" / "layout"
    say = (lambda text: None) if quiet else (lambda text: print(f"  layout {name}: {text}", flush=True))

    # devices, sizes and nets: the schematic rendered from the design file
    text = netlist.render("cells", name, load_spec(root / "design" / "spec.toml"), design, root)
    elements, ports = schematic.read(text, name)
    plan = floorplan.Floorplan(plan, elements, ports)
    say(f"probing the kit's generators for {len(plan.specs())} cells")
    cells = devices.probe(plan.specs(), fresh(layout / f"{name}_probe"))
    drawing = floorplan.Drawing(plan, cells)
    canvas = drawing.build()
    box = drawing.outer
    say(f"floorplan of {len(plan.devices)} devices, "
        f"{box.w / 1000:.2f} x {box.h / 1000:.2f} um = {box.area / 1e6:.0f} um2")

    run = fresh(layout / name)
    script = layout / f"{name}.tcl"
    script.write_text(canvas.tcl(plan.specs(), f"{name}_magic.gds") + "\n")
    say("Magic draws the cell")
    magic.run(magic.wrap(f"source {script.resolve()}"), run, "magic")
    drawn = run / f"{name}_magic.gds"
    if not drawn.is_file():
        raise LayoutError(f"magic wrote no GDS; see {run}/magic.log")
    gds = root / "build" / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    say("KLayout adds EXTBlock")
    klayout_step(drawn.resolve(), gds.resolve(), name, run)
    found = facts(gds.resolve(), name, root, plan_name)
    wrong = problems(found, ports)
    if wrong:
        raise LayoutError(f"{gds}: " + "; ".join(wrong))
    say(f"{len(found['resistors'])} rppd under EXTBlock, {len(ports)} port labels, rings: "
        + ", ".join(ring["name"] for ring in found["rings"]))
    return [script, gds]


def build(root):
    """Every layout; returns the paths written."""
    return [path for name in CELLS for path in build_cell(root, name)]
