"""Top cell as drawn, written as Magic Tcl"""

from dataclasses import dataclass

from simdeltaclock.layout.geometry import Rect

# Magic's names of the layers painted here
METALS = ("m1", "m2", "m3", "m4", "m5", "m6")
# The via between each metal and the one above, as (size of the via area, pad of each metal around it) in nm.
# The via area holds one cut with a 5 nm border (TopVia1: 100 nm); the pads give the 50 nm end enclosures.
VIAS = {"m1": ("via1", 200, 300), "m2": ("via2", 200, 300), "m3": ("via3", 200, 300), "m4": ("via4", 200, 300),
        "m5": ("via5", 620, 620)}
# pads of a stack: the minimum area (0.144 um2), and TopMetal1's minimum width
PAD = {"m2": 400, "m3": 400, "m4": 400, "m5": 400, "m6": 1640}
SPACE = {"m1": 180, "m2": 210, "m3": 210, "m4": 210, "m5": 210, "m6": 1640, "psd": 210, "nsd": 210}


def numbers(rect):
    """A rectangle as four lengths in um for the Tcl procs."""
    return " ".join(f"{value / 1000:.3f}" for value in rect)


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str
    what: str = ""
    emit: bool = True  # False: a device's own shape, known only for the check of shorts


@dataclass
class Instance:
    name: str
    cell: object  # devices.Cell
    x: int
    y: int
    orient: int = 0

    def at(self, rect):
        """A rectangle of the cell, placed."""
        return rect.rotated(self.orient).moved(self.x, self.y)

    @property
    def bbox(self):
        return self.at(self.cell.bbox)

    def feature(self, name):
        return self.at(self.cell.features[name])


class Canvas:
    def __init__(self, name):
        self.name = name
        self.shapes = []
        self.instances = []
        self.labels = []  # (text, layer, Rect)

    def place(self, name, cell, x, y, orient=0):
        instance = Instance(name, cell, x, y, orient)
        self.instances.append(instance)
        return instance

    def paint(self, layer, rect, net, what="", emit=True):
        if rect.w <= 0 or rect.h <= 0:
            raise ValueError(f"empty {layer} rectangle {rect} for {net} ({what})")
        self.shapes.append(Shape(layer, rect, net, what, emit))
        return rect

    def via(self, lower, x, y, net, what=""):
        """A via from the metal lower to the one above, centred on x, y, with a pad on each metal."""
        cut, size, pad = VIAS[lower]
        upper = METALS[METALS.index(lower) + 1]
        self.paint(lower, Rect.around(x, y, pad), net, what)
        self.paint(upper, Rect.around(x, y, PAD["m6"] if cut == "via5" else pad), net, what)
        self.paint(cut, Rect.around(x, y, size), net, what)

    def stack(self, lower, upper, x, y, net, what=""):
        """Vias from lower up to upper at one point; the metals between get pads of their minimum area."""
        layer = lower
        while layer != upper:
            self.via(layer, x, y, net, what)
            layer = METALS[METALS.index(layer) + 1]
            if layer != upper and layer in PAD:
                self.paint(layer, Rect.around(x, y, PAD[layer]), net, what)
        if upper in PAD:
            self.paint(upper, Rect.around(x, y, PAD[upper]), net, what)

    def label(self, text, layer, rect):
        self.labels.append((text, layer, rect))

    def shorts(self):
        """Pairs of shapes of different nets on one layer that touch or lie closer than the layer's spacing."""
        found = []
        for layer in SPACE:
            shapes = [shape for shape in self.shapes if shape.layer == layer]
            shapes.sort(key=lambda shape: shape.rect.x1)
            for n, one in enumerate(shapes):
                for other in shapes[n + 1:]:
                    if other.rect.x1 - one.rect.x2 >= SPACE[layer]:
                        if other.rect.x1 > one.rect.x2 + 20000:
                            break
                        continue
                    if one.net != other.net and one.rect.gap(other.rect) < SPACE[layer]:
                        found.append((layer, one, other))
        return found

    def bbox(self):
        rects = [shape.rect for shape in self.shapes if shape.emit] + [instance.bbox for instance in self.instances]
        return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects),
                    max(r.x2 for r in rects), max(r.y2 for r in rects))

    def tcl(self, specs, gds):
        """The Magic script that draws the cell and writes it to gds."""
        lines = [f"# {self.name}: drawn by simdeltaclock.layout; sizes from design/modulator.toml",
                 "proc r {layer x1 y1 x2 y2} {",
                 "    box values ${x1}um ${y1}um ${x2}um ${y2}um",
                 "    paint $layer",
                 "}",
                 "proc place {cell name orient x y x1 y1 x2 y2} {",
                 "    box values 0 0 0 0",
                 "    getcell $cell $orient child 0 0 parent ${x}um ${y}um",
                 "    identify $name",
                 "    select cell $name",
                 "    set want [list ${x1} ${y1} ${x2} ${y2}]",
                 "    foreach got [box values] value $want {",
                 "        if {abs($got - $value) > 0.001} {",
                 "            error \"$name of $cell lies at [box values], not at $want\"",
                 "        }",
                 "    }",
                 "    select clear",
                 "}",
                 "proc pin {text layer x1 y1 x2 y2} {",
                 "    box values ${x1}um ${y1}um ${x2}um ${y2}um",
                 "    label $text c $layer",
                 "    select area label",
                 "    port make",
                 "    select clear",
                 "}",
                 "snap internal",
                 f"load {self.name} -silent",
                 "# the kit's generators"]
        lines += [spec.tcl_make() for spec in specs]
        lines += [f"load {self.name}", "# devices"]
        for one in self.instances:
            box = one.bbox
            lines.append(f"place ${one.cell.spec.key} {one.name} {one.orient} {one.x / 1000:.3f} {one.y / 1000:.3f} "
                         + " ".join(f"{value / 1000:.3f}" for value in box))
        lines.append("# wells, taps, wires and vias")
        # Wells and diffusion first, contacts and metals after, so that a contact is painted over its layers
        order = ["nwell", "psd", "nsd", "psc", "nsc", *METALS, "via1", "via2", "via3", "via4", "via5"]
        for layer in order:
            for shape in self.shapes:
                if shape.layer == layer and shape.emit:
                    rect = shape.rect
                    lines.append(f"r {layer} {numbers(rect)}")
        lines.append("# ports")
        for text, layer, rect in self.labels:
            lines.append(f"pin {text} {layer} {numbers(rect)}")
        lines += ["select top cell", f"gds write {gds}"]
        return "\n".join(lines)
