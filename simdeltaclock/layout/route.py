"""Track wiring"""

from dataclasses import dataclass, field

from simdeltaclock.layout.geometry import Rect
from simdeltaclock.layout.magic import LayoutError

PITCH = 520  # nm between tracks: 300 nm wires, 220 nm apart
WIRE = 300
HALF = WIRE // 2
MIN_TRACK = 300  # nm between a track's end vias, at least: 600 nm of wire


@dataclass
class Pin:
    net: str
    x: int
    kind: str  # "sd": via1 on a contact; "gate": riser from a gate strip; "spine": via2 to a spine
    rect: Rect = None  # the contact or the gate strip
    reach: int = 99  # the highest level that lands on the contact


@dataclass
class Zone:
    """Tracks beside one another, counted from base in direction (+1 up, -1 down)."""

    name: str
    direction: int
    pins: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)
    base: int = None

    def add(self, pin):
        self.pins.append(pin)

    def nets(self):
        return list(dict.fromkeys(pin.net for pin in self.pins))

    def span(self, net):
        """The x extent of a net's track, at least MIN_TRACK long (M2.d: 0.144 um2)."""
        xs = [pin.x for pin in self.pins if pin.net == net]
        x1, x2 = min(xs), max(xs)
        if x2 - x1 < MIN_TRACK:
            middle = (x1 + x2) // 2
            x1, x2 = min(x1, middle - MIN_TRACK // 2), max(x2, middle + MIN_TRACK // 2)
        return x1, x2

    def assign(self):
        """Give each net a level: the lowest that its contacts reach and that no other net's track crosses."""
        reach = {net: min(pin.reach for pin in self.pins if pin.net == net) for net in self.nets()}
        taken = {}  # level: [(x1, x2)]
        for net in sorted(self.nets(), key=lambda net: (reach[net], self.span(net)[0] - self.span(net)[1])):
            x1, x2 = self.span(net)
            for level in range(reach[net] + 1):
                if all(x2 + PITCH <= a or b + PITCH <= x1 for a, b in taken.get(level, [])):
                    self.levels[net] = level
                    taken.setdefault(level, []).append((x1, x2))
                    break
            else:
                raise LayoutError(f"zone {self.name}: no track is free for {net} "
                                  f"(its contacts reach level {reach[net]} at most)")
        return self

    @property
    def count(self):
        return max(self.levels.values(), default=-1) + 1

    def y(self, net):
        return self.base + self.direction * self.levels[net] * PITCH

    @property
    def far(self):
        """The centre of the outermost track."""
        return self.base + self.direction * (self.count - 1) * PITCH

    def draw(self, canvas, spines):
        """The tracks, the vias on contacts, the risers from gates and the via2s to spines."""
        for net in self.nets():
            y = self.y(net)
            x1, x2 = self.span(net)
            canvas.paint("m2", Rect(x1 - HALF, y - HALF, x2 + HALF, y + HALF), net, f"{self.name} track")
            for pin in (pin for pin in self.pins if pin.net == net):
                if pin.kind == "sd":
                    if not (pin.rect.y1 <= y - HALF and y + HALF <= pin.rect.y2):
                        raise LayoutError(f"zone {self.name}: the track of {net} at y = {y} "
                                          f"misses its contact {pin.rect}")
                    canvas.via("m1", pin.x, y, net, f"{self.name} contact")
                elif pin.kind == "gate":
                    strip = pin.rect
                    low, high = (strip.y1, y + HALF) if self.direction > 0 else (y - HALF, strip.y2)
                    canvas.paint("m1", Rect(pin.x - HALF, low, pin.x + HALF, high), net, f"{self.name} riser")
                    canvas.via("m1", pin.x, y, net, f"{self.name} gate")
                elif pin.kind == "spine":
                    canvas.via("m2", pin.x, y, net, f"{self.name} spine")
                    spines.setdefault((net, pin.x), []).append(y)


def draw_spines(canvas, spines, taps=()):
    """Metal3 from the lowest to the highest via of each spine. taps: (net, x, y) of other vias on a spine."""
    for net, x, y in taps:
        spines.setdefault((net, x), []).append(y)
    for (net, x), ys in spines.items():
        canvas.paint("m3", Rect(x - HALF, min(ys) - HALF, x + HALF, max(ys) + HALF), net, "spine")
