"""Magic in batch with the kit's technology, and the cells that it writes"""

import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

from simdeltaclock.layout.geometry import Rect

DONE = "LAYOUT SCRIPT DONE"
# Lines of a Magic log that mean a script went wrong, even where Magic carried on
TROUBLE = re.compile(r"^(LAYOUT ERROR.*|Error.*|.*No import routine.*|.*invalid command name.*|.*can't read .*|"
                     r".*couldn't .*|Unrecognized .*|.*Unknown layer.*|.*not a valid .*|.*bad .*argument.*)$",
                     re.M | re.I)


class LayoutError(RuntimeError):
    """A layout step that failed."""


def kit_root():
    if not os.environ.get("PDK_ROOT"):
        raise LayoutError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


def magicrc():
    path = kit_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not path.is_file():
        raise LayoutError(f"the kit's magicrc is not at {path}; set PDK_ROOT")
    return path


def wrap(body):
    """A batch script: any Tcl error prints a marked line and leaves Magic with exit code 1."""
    return ("crashbackups stop\ndrc off\n"
            f"if {{[catch {{\n{body}\n}} problem]}} {{\n    puts \"LAYOUT ERROR: $problem\"\n    exit 1\n}}\n"
            f"puts \"{DONE}\"\nexit 0\n")


def run(script, folder, name):
    """Run a Tcl script in Magic inside folder, with the log beside it. Returns the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(script)
    log = folder / f"{name}.log"
    argv = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), path.name]
    try:
        done = subprocess.run(argv, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=900)
    except FileNotFoundError:
        raise LayoutError("magic is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise LayoutError(f"magic ran longer than 15 minutes on {path}") from None
    log.write_text(done.stdout)
    trouble = TROUBLE.search(done.stdout)
    if done.returncode != 0 or trouble or DONE not in done.stdout:
        reason = trouble[0].strip() if trouble else f"exit code {done.returncode}, no '{DONE}' line"
        raise LayoutError(f"magic failed on {path}: {reason}; see {log}")
    return done.stdout


def read_mag(path):
    """{layer: [Rect in nm]} and [(text, layer, Rect)] of a .mag file."""
    unit = 10  # nm per unit without a magscale line (lambda = 0.01 um)
    layers, labels, layer = defaultdict(list), [], None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "magscale":
            unit = 10 * int(words[1]) // int(words[2])
        elif words[0] == "<<":
            layer = words[1]
        elif words[0] == "rect" and layer not in ("checkpaint", "labels", "properties"):
            layers[layer].append(Rect(*(int(word) * unit for word in words[1:5])))
        elif words[0] == "rlabel":
            labels.append((words[-1], words[1], Rect(*(int(word) * unit for word in words[2:6]))))
    return dict(layers), labels
