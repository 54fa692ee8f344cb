"""Rows, tap bars and rings of a cell"""

from dataclasses import dataclass, field

from simdeltaclock.layout.canvas import PAD, Canvas
from simdeltaclock.layout.devices import Spec
from simdeltaclock.layout.geometry import Rect, snap
from simdeltaclock.layout.magic import LayoutError
from simdeltaclock.layout.route import HALF, PITCH, WIRE, Pin, Zone, draw_spines

RING = 1000  # width of the outer p+ ring and of the n+ ring (NBL.a: n+ taps 1 um wide)
BAR = 700  # width of the bars between rows
TAP_GAP = 600  # from a tap's diffusion to a device's diffusion
GAP = 600  # between the diffusions of neighbouring devices in a group
GROUP_GAP = 1600  # between groups of a row
RES_GAP = 2000  # between a resistor and the next group
WELL_TAP = 400  # n-well beyond the n+ ring
WELL_SPACE = 1000  # from the n-well to a p+ tap
TO_METAL = 300  # from a riser's pad to a tap's Metal1
CONT_IN = 70  # contact inside its diffusion (Cnt.d)
M1_OVER = 50  # Metal1 around a contact
SPINE_SPACE = 600  # between spines of different nets
STACK_SPACE = 800  # from a spine to a via stack of another net
TOPVIA_TO_MIM = 1200  # TopVia1 of another node to the MIM (MIM.c + MIM.d + M5.b: 1.17 um)
VIA4_TO_MIM = 810 + 100  # Via4 to the MIM (MIM.i, 0.81 um), from the via's centre
TM1 = 1640  # TopMetal1 width
FINGER_GRID = 10  # nm: the generators draw a MOS width on the 0.01 um lambda grid


@dataclass
class Device:
    """One drawn instance."""

    name: str
    source: str  # the schematic's element, or "dummy"
    spec: Spec
    nets: dict  # d g s (MOS), R1 R2 (rppd, R1 towards the middle), top bottom (cap)
    kind: str  # nmos, pmos, rppd, cmim


@dataclass
class Row:
    name: str
    kind: str  # nmos or pmos
    gates: str  # top or bottom
    groups: list
    zones: dict = field(default_factory=dict)  # sd, gate

    @property
    def names(self):
        return [name for group in self.groups for name in group]

    @property
    def supply(self):
        return "vss" if self.kind == "nmos" else "vdd"

    @property
    def up(self):
        return self.gates == "top"

    def ordered_zones(self):
        """The row's zones from the bottom up."""
        return [self.zones["sd"], self.zones["gate"]] if self.up else [self.zones["gate"], self.zones["sd"]]


def finger_width(total, count, name):
    """The width of one of count fingers, on the generators' 10 nm grid, within 0.5 % of the schematic's total."""
    width = round(total * 1000 / count / FINGER_GRID) * FINGER_GRID
    if width <= 0 or abs(width * count - total * 1000) > 0.005 * total * 1000:
        raise LayoutError(f"{name}: {count} fingers of {width} nm miss the total width {total} um "
                          "by more than 0.5 %")
    return width / 1000


def schematic_devices(elements, plan):
    """{instance name: Device} from the schematic's elements and the floorplan's [fingers] and [dummies]."""
    fingers, found = plan.get("fingers", {}), {}
    caps_top = {element.nodes[0] for element in elements.values() if element.model == "cap_cmim"}
    for name, element in elements.items():
        if element.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            d, g, s, b = element.nodes
            kind = "nmos" if "nmos" in element.model else "pmos"
            if b != ("vss" if kind == "nmos" else "vdd"):
                raise LayoutError(f"{name}: its body is on {b}; the floorplan ties NMOS bodies to vss, PMOS to vdd")
            ng = element.values.get("ng", 1)
            counts = fingers.get(name, [ng])
            if counts == "halves":
                if ng % 2:
                    raise LayoutError(f"{name}: {ng} fingers cannot be drawn in two equal halves")
                counts = [ng // 2, ng // 2]
            width = finger_width(element.values["w"], sum(counts), name)
            for n, count in enumerate(counts, 1):
                key = name if len(counts) == 1 else f"{name}.{n}"
                # a transistor's Spec waits for its row, which sets the side of its gate contacts
                sizes = (element.model, width, element.values["l"], count)
                found[key] = Device(key, name, sizes, dict(d=d, g=g, s=s), kind)
        elif element.model == "rppd":
            a, b = element.nodes[:2]
            inner, outer = (b, a) if a in caps_top else (a, b)
            spec = Spec.rppd(element.values["w"], element.values["l"])
            found[name] = Device(name, name, spec, dict(R1=inner, R2=outer), "rppd")
        elif element.model == "cap_cmim":
            found[name] = Device(name, name, Spec.cmim(element.values["w"], element.values["l"]),
                                 dict(top=element.nodes[0], bottom=element.nodes[1]), "cmim")
        else:
            raise LayoutError(f"{name}: no layout for the model {element.model}")
    like = plan.get("dummies", {}).get("like")
    if like:
        if like not in found:
            raise LayoutError(f"[dummies] like = '{like}' is no drawn device")
        ties = dict(d="vss", g="vss", s="vss")
        found["dummy"] = Device("dummy", "dummy", found[like].spec, ties, found[like].kind)
    return found


class Floorplan:
    def __init__(self, plan, elements, ports):
        self.cell_name = plan.get("cell", "cell")
        self.ports = list(ports)
        self.templates = schematic_devices(elements, plan)
        self.rows = []
        self.devices = {}
        dummies = 0
        for entry in plan.get("row", []):
            gates = entry.get("gates", "top")
            if entry["kind"] == "nmos" and gates != "top":
                raise LayoutError(f"row {entry['name']}: NMOS rows have their gates on top")
            groups = []
            for group in entry["groups"]:
                names = []
                for name in group:
                    if name == "dummy":
                        dummies += 1
                        name = f"dummy.{dummies}"
                        template = self.templates["dummy"]
                    elif name in self.templates:
                        template = self.templates[name]
                    else:
                        raise LayoutError(f"row {entry['name']}: {name} is no device of the schematic")
                    if name in self.devices:
                        raise LayoutError(f"{name} is placed twice")
                    spec = template.spec
                    if isinstance(spec, tuple):  # a transistor: its gate side is the row's
                        model, width, length, count = spec
                        if template.kind != entry["kind"]:
                            raise LayoutError(f"row {entry['name']}: {name} is {template.kind}, "
                                              f"the row is {entry['kind']}")
                        spec = Spec.mos(model, width, length, count, gates)
                    self.devices[name] = Device(name, template.source, spec, template.nets, template.kind)
                    names.append(name)
                groups.append(names)
            self.rows.append(Row(entry["name"], entry["kind"], gates, groups))
        self.caps = plan.get("caps", {})
        for name, side in self.caps.items():
            if name not in self.templates or self.templates[name].kind != "cmim":
                raise LayoutError(f"[caps] {name} is no cap_cmim of the schematic")
            if side not in ("left", "right"):
                raise LayoutError(f"[caps] {name} = '{side}': say left or right")
            self.devices[name] = self.templates[name]
        drawn = {device.source for device in self.devices.values()}
        missing = sorted(set(name for name in elements) - drawn)
        if missing:
            raise LayoutError(f"the floorplan places no {', '.join(missing)}")
        for row in self.rows:
            if not any(self.devices[name].kind in ("nmos", "pmos") for name in row.names):
                raise LayoutError(f"row {row.name} holds no transistor, which would set its height")
        kinds = [row.kind for row in self.rows]
        if kinds != sorted(kinds, key=lambda kind: kind == "pmos"):
            raise LayoutError("the NMOS rows must all lie below the PMOS rows")

    def specs(self):
        return list(dict.fromkeys(device.spec for device in self.devices.values()))


def extent(device, cell, orient=0):
    """What a device occupies in its row: a transistor's diffusion, or a resistor's poly with its heads."""
    if device.kind in ("nmos", "pmos"):
        return cell.features["diff"].rotated(orient)
    return cell.bbox.rotated(orient)


def tap(canvas, rect, net, kind):
    """A tap strip: diffusion, a contact area 70 nm inside it, Metal1 50 nm around the contact."""
    canvas.paint("psd" if kind == "p" else "nsd", rect, net, "tap")
    inner = rect.grown(-CONT_IN)
    canvas.paint("psc" if kind == "p" else "nsc", inner, net, "tap")
    canvas.paint("m1", inner.grown(M1_OVER), net, "tap")


def ring(canvas, outer, width, net, kind):
    """Four tap strips just inside outer."""
    x1, y1, x2, y2 = outer
    for side in (Rect(x1, y1, x2, y1 + width), Rect(x1, y2 - width, x2, y2),
                 Rect(x1, y1, x1 + width, y2), Rect(x2 - width, y1, x2, y2)):
        tap(canvas, side, net, kind)


def guard_ring(canvas, outer):
    """The p+ guard ring tied to vss around the whole cell."""
    ring(canvas, outer, RING, "vss", "p")


def metal_edge(rect, side):
    """The y of a tap's Metal1 edge, 'top' or 'bottom'."""
    return rect.y2 - CONT_IN + M1_OVER if side == "top" else rect.y1 + CONT_IN - M1_OVER


class Drawing:
    """A floorplan drawn with the probed cells: {Spec: devices.Cell}."""

    def __init__(self, floorplan, cells):
        self.fp = floorplan
        self.cells = cells
        self.placed = {}
        self.canvas = Canvas(floorplan.cell_name)
        for row in floorplan.rows:
            row.zones = {"sd": Zone(f"{row.name}.sd", +1 if row.up else -1),
                         "gate": Zone(f"{row.name}.gate", +1 if row.up else -1)}
        self.order = [zone for row in floorplan.rows for zone in row.ordered_zones()]

    def device(self, name):
        return self.fp.devices[name]

    def cell(self, name):
        return self.cells[self.fp.devices[name].spec]

    @staticmethod
    def orient(device, cx):
        """A transistor right of the middle is flipped, so that the halves mirror each other; a resistor lies along
        x with its R1 end towards the middle."""
        if device.kind == "rppd":
            return 90 if cx < 0 else 270
        return "h" if cx > 0 and device.kind in ("nmos", "pmos") else 0

    def width(self, name):
        device = self.device(name)
        return extent(device, self.cell(name), 90 if device.kind == "rppd" else 0).w

    def xs(self, row):
        """The centre x of each device of a row, the row centred on x = 0."""
        items, x = [], 0
        for group in row.groups:
            for n, name in enumerate(group):
                resistor = self.device(name).kind == "rppd"
                if items:
                    before = self.device(items[-1][0]).kind == "rppd"
                    x += RES_GAP if resistor or before else (GROUP_GAP if n == 0 else GAP)
                items.append((name, x + self.width(name) // 2))
                x += self.width(name)
        return {name: snap(centre - x // 2) for name, centre in items}

    def put(self, name, cx, y_align, align):
        """Place a device with its extent centred on cx and its 'bottom', 'top' or 'centre' on y_align."""
        device, cell = self.device(name), self.cell(name)
        orient = self.orient(device, cx)
        box = extent(device, cell, orient)
        y = {"bottom": y_align - box.y1, "top": y_align - box.y2, "centre": y_align - box.cy}[align]
        self.placed[name] = self.canvas.place(name.replace(".", "_"), cell, snap(cx - box.cx), snap(y), orient)
        return self.placed[name]

    # pins and spines
    def mos_pins(self, row, name):
        one, device = self.placed[name], self.device(name)
        sd, gate = row.zones["sd"], row.zones["gate"]
        diff = one.feature("diff")
        for role, contact in one.cell.features["contacts"]:
            rect = one.at(contact)
            net = device.nets[role]
            if net == row.supply:
                continue
            # how far the contact reaches from the zone's first track
            if row.up:
                room = rect.y2 - HALF - (diff.y1 + CONT_IN + HALF)
            else:
                room = diff.y2 - CONT_IN - HALF - (rect.y1 + HALF)
            sd.add(Pin(net, rect.cx, "sd", rect, room // PITCH))
        if device.nets["g"] != row.supply:
            strip = one.feature("gate")
            gate.add(Pin(device.nets["g"], strip.cx, "gate", strip))

    def collect(self, spines):
        for zone in self.order:
            zone.pins = []
        for row in self.fp.rows:
            for name in row.names:
                if self.device(name).kind in ("nmos", "pmos"):
                    self.mos_pins(row, name)
        for zone in self.order:
            for net in zone.nets():
                for x in spines.get(net, []):
                    zone.add(Pin(net, x, "spine"))

    def resistor_rows(self):
        """{resistor name: index of its row's source-drain zone in self.order}."""
        return {name: self.order.index(row.zones["sd"]) for row in self.fp.rows for name in row.names
                if self.device(name).kind == "rppd"}

    def plan_spines(self, limit):
        """{net: [x]}: a fixed spine through each resistor's inner end, and one spine for every other net that is
        found in more than one zone or on a cap's bottom plate, placed near the middle of its pins."""
        index = {zone.name: n for n, zone in enumerate(self.order)}
        zones, xs = {}, {}
        for zone in self.order:
            for pin in zone.pins:
                zones.setdefault(pin.net, set()).add(index[zone.name])
                xs.setdefault(pin.net, []).append(pin.x)
        placed, blocked, spines = [], [], {}
        cap_rows = {}
        tops = {self.device(name).nets["top"] for name in self.fp.caps}
        for name, row in self.resistor_rows().items():
            nets, one = self.device(name).nets, self.placed[name]
            for end in ("R1", "R2"):
                net, at = nets[end], one.feature(end).cx
                if end == "R2" and net in tops:  # a via stack up to the cap's top plate
                    cap_rows[net] = row
                    blocked.append((net, at, row, row))
                    continue
                span = zones.get(net, set()) | {row}
                spines.setdefault(net, []).append(at)
                placed.append((net, at, min(span), max(span)))
        for name in self.fp.caps:
            nets = self.device(name).nets
            if nets["top"] not in cap_rows:
                raise LayoutError(f"{name}: its top plate's net {nets['top']} ends at no resistor of the floorplan")
            zones.setdefault(nets["bottom"], set()).add(cap_rows[nets["top"]])
        bottoms = {self.device(name).nets["bottom"] for name in self.fp.caps}
        wanted = [net for net in zones if net not in spines and (len(zones[net]) > 1 or net in bottoms)]
        wanted.sort(key=lambda net: (-(max(zones[net]) - min(zones[net])), net))

        def free(net, x, lo, hi):
            if abs(x) > limit:
                return False
            for other, at, a, b in placed:
                if other != net and a <= hi and lo <= b and abs(x - at) < SPINE_SPACE:
                    return False
            return all(other == net or not (a <= hi and lo <= b) or abs(x - at) >= STACK_SPACE
                       for other, at, a, b in blocked)

        def signature(net, sign):
            return sorted((zone, sign * round(x / 100)) for zone, x in
                          ((index[z.name], pin.x) for z in self.order for pin in z.pins if pin.net == net))

        for net in wanted:
            lo, hi = min(zones[net]), max(zones[net])
            twin = next((other for other in spines if signature(other, -1) == signature(net, 1)), None)
            values = sorted(xs[net])
            prefer = -spines[twin][0] if twin else values[len(values) // 2]
            for step in range(0, 4 * limit // 50):
                tries = (snap(prefer + step * 50), snap(prefer - step * 50))
                choice = next((x for x in tries if free(net, x, lo, hi)), None)
                if choice is not None:
                    break
            else:
                raise LayoutError(f"no room for a spine of {net}")
            spines[net] = [choice]
            placed.append((net, choice, lo, hi))
        return spines

    # taps
    def stubs(self, name, supply, edge, up):
        """Metal1 from each supply contact to the tap's edge; a dummy's gate joins its contacts."""
        one, device = self.placed[name], self.device(name)
        contacts = [one.at(contact) for role, contact in one.cell.features["contacts"]
                    if device.nets[role] == supply]
        for rect in contacts:
            if up:
                stub = Rect(rect.x1 - M1_OVER, edge - HALF, rect.x2 + M1_OVER, rect.y1 + WIRE)
            else:
                stub = Rect(rect.x1 - M1_OVER, rect.y2 - WIRE, rect.x2 + M1_OVER, edge + HALF)
            self.canvas.paint("m1", stub, supply, f"{name} stub")
        if device.nets["g"] == supply:
            strip = one.feature("gate")
            x1, x2 = min(rect.x1 for rect in contacts) - M1_OVER, max(rect.x2 for rect in contacts) + M1_OVER
            if up:
                tie = Rect(x1, contacts[0].y2 - WIRE, x2, strip.y2)
            else:
                tie = Rect(x1, strip.y1, x2, contacts[0].y1 + WIRE)
            self.canvas.paint("m1", tie, supply, f"{name} tie")

    def obstacles(self):
        """The devices' own Metal1 and Metal2, with their nets, for the check of shorts."""
        for name, one in self.placed.items():
            device = self.device(name)
            if device.kind in ("nmos", "pmos"):
                for role, contact in one.cell.features["contacts"]:
                    strip = one.at(contact).grown(M1_OVER, 0)
                    self.canvas.paint("m1", strip, device.nets[role], f"{name} contact", emit=False)
                self.canvas.paint("m1", one.feature("gate"), device.nets["g"], f"{name} gate", emit=False)
            elif device.kind == "rppd":
                for end in ("R1", "R2"):
                    self.canvas.paint("m2", one.feature(end), device.nets[end], f"{name} {end}", emit=False)

    # the whole cell
    def build(self):
        fp, canvas = self.fp, self.canvas
        rows = fp.rows
        centres = {}
        for row in rows:
            centres |= self.xs(row)
        widest = max(abs(centres[name]) + self.width(name) // 2 for name in centres)
        pmos = [name for row in rows if row.kind == "pmos" for name in row.names]
        well_half = 0
        if pmos:
            well_half = max(abs(centres[name]) + self.width(name) // 2 for name in pmos) + TAP_GAP + RING
        outer_x = max(widest + TAP_GAP, well_half + WELL_TAP + WELL_SPACE) + RING

        # First pass, along x: the zones' pins with every device at y = 0, the spines, the tracks
        for row in rows:
            for name in row.names:
                self.put(name, centres[name], 0, "bottom" if row.up else "top")
        self.collect({})
        spines = self.plan_spines(outer_x - RING - 2 * HALF)
        self.collect(spines)
        for zone in self.order:
            zone.assign()

        # Second pass, along y from the bottom
        self.canvas = canvas = Canvas(fp.cell_name)
        self.placed = {}
        full = lambda y, h: Rect(-outer_x, y, outer_x, y + h)
        well_x = lambda y, h: Rect(-well_half, y, well_half, y + h)
        below = full(0, RING)  # the tap under the next row
        taps, y = [], RING
        nring = None
        supplies = []  # (row, tap, up)
        for n, row in enumerate(rows):
            if row.kind == "pmos" and (n == 0 or rows[n - 1].kind == "nmos"):
                y += WELL_SPACE + WELL_TAP
                nring_y = y
                below = well_x(y, RING)
                y += RING
            names = row.names
            mos = [name for name in names if self.device(name).kind in ("nmos", "pmos")]
            sd, gate = row.zones["sd"], row.zones["gate"]
            if row.up:
                y0 = y + TAP_GAP
                for name in mos:
                    self.put(name, centres[name], y0, "bottom")
                sd.base = y0 + CONT_IN + HALF
                gate.base = max(self.placed[name].feature("gate").y2 for name in mos) + TO_METAL + HALF
                top = gate.far + HALF + TO_METAL - (CONT_IN - M1_OVER)
            else:
                gate.base = y - (CONT_IN - M1_OVER) + TO_METAL + HALF + (gate.count - 1) * PITCH
                features = [self.cell(name).features for name in mos]
                deepest = max(one["diff"].y2 - one["gate"].y1 for one in features)
                y_top = gate.base + HALF + TO_METAL + deepest
                for name in mos:
                    self.put(name, centres[name], y_top, "top")
                sd.base = y_top - CONT_IN - HALF
                top = y_top + TAP_GAP
            resistors = [name for name in names if name not in mos]
            if resistors:
                middle = (self.placed[mos[0]].feature("diff").y1 + self.placed[mos[0]].feature("diff").y2) // 2
                for name in resistors:
                    self.put(name, centres[name], snap(middle), "centre")
            last = n == len(rows) - 1
            if last and row.kind == "pmos":
                above = well_x(top, RING)  # the n+ ring's upper side
                nring = Rect(-well_half, nring_y, well_half, top + RING)
            elif last:
                above = full(top, RING)  # the guard ring's upper side
            else:
                above = well_x(top, RING) if row.kind == "pmos" else full(top, BAR)  # n+ taps 1 um wide (NBL.a)
                taps.append((above, "p" if row.kind == "nmos" else "n", row.supply))
            supplies.append((row, below if row.up else above, row.up))
            below = above
            y = above.y2
        outer = Rect(-outer_x, 0, outer_x, nring.y2 + WELL_TAP + WELL_SPACE + RING if nring else y)

        # wells and taps
        if nring:
            canvas.paint("nwell", nring.grown(WELL_TAP), "vdd", "n-well")
            ring(canvas, nring, RING, "vdd", "n")
        guard_ring(canvas, outer)
        self.bars(taps)
        for row, supply_tap, up in supplies:
            for name in row.names:
                if self.device(name).kind in ("nmos", "pmos"):
                    self.stubs(name, row.supply, metal_edge(supply_tap, "top" if up else "bottom"), up)

        # tracks, spines, the resistors' ends and the caps
        self.collect(spines)
        found = {}
        for zone in self.order:
            zone.draw(canvas, found)
        extra = self.resistor_ends(spines)
        self.draw_caps(outer, found, extra)
        draw_spines(canvas, found, extra)
        self.ports(outer, nring)
        self.obstacles()
        problems = canvas.shorts()
        if problems:
            text = "; ".join(f"{layer}: {a.net} ({a.what}) {a.rect} against {b.net} ({b.what}) {b.rect}"
                             for layer, a, b in problems[:4])
            raise LayoutError(f"{len(problems)} pairs of shapes of different nets touch or lie too close: {text}")
        self.outer = outer
        return canvas

    def bars(self, taps):
        """The bars between rows: p+ between NMOS rows and above the last, n+ between PMOS rows."""
        for rect, kind, net in taps:
            tap(self.canvas, rect, net, kind)

    def resistor_ends(self, spines):
        """A via2 on each end of a resistor that lies on a spine (all but an end under a cap's top plate)."""
        taps = []
        for name in self.resistor_rows():
            one, nets = self.placed[name], self.device(name).nets
            for end in ("R1", "R2"):
                pad = one.feature(end)
                # the kit's pad alone is under the area of M2.d
                self.canvas.paint("m2", Rect.around(pad.cx, pad.cy, PAD["m2"]), nets[end], f"{name} {end} pad")
                if pad.cx in spines.get(nets[end], []):
                    self.canvas.via("m2", pad.cx, pad.cy, nets[end], f"{name} {end} end")
                    taps.append((nets[end], pad.cx, pad.cy))
        return taps

    def draw_caps(self, outer, spines, taps):
        """Each Miller cap at its side, its MIM clear of the via stack on the resistor's far end: the top plate's
        TopMetal1 reaches down to that stack, the bottom plate's Metal5 up to a stack on its net's spine."""
        canvas = self.canvas
        ends = {self.device(name).nets["R2"]: name for name in self.resistor_rows()}
        for name, side in self.fp.caps.items():
            nets, cell = self.device(name).nets, self.cell(name)
            res = self.placed[ends[nets["top"]]]
            end = res.feature("R2")
            plate, mim, top = (cell.features[key] for key in ("plate", "mim", "top"))
            # keep the MIM at its side of the cell, but never so far out that its top plate misses the resistor's end
            x = outer.x1 - plate.x1 if side == "left" else outer.x2 - plate.x2
            reach = end.cx - (top.x2 - TM1 // 2) if side == "left" else end.cx - (top.x1 + TM1 // 2)
            x = max(x, reach) if side == "left" else min(x, reach)
            y = snap(end.cy - 310 - TOPVIA_TO_MIM - mim.y2, up=False)
            one = canvas.place(name, cell, snap(x), y)
            self.placed[name] = one
            if one.at(plate).y1 < outer.y1:
                raise LayoutError(f"{name} reaches below the cell: the rows under its resistor are too low for it")
            top = one.at(top)
            if not (top.x1 + TM1 // 2 <= end.cx <= top.x2 - TM1 // 2):
                raise LayoutError(f"{name}: its top plate does not reach under the far end of {res.name}")
            canvas.stack("m2", "m6", end.cx, end.cy, nets["top"], f"{name} top plate")
            strap = Rect(end.cx - TM1 // 2, top.y2 - TM1, end.cx + TM1 // 2, end.cy + TM1 // 2)
            canvas.paint("m6", strap, nets["top"], f"{name} top strap")
            # the bottom plate: a Metal5 tab up to a via stack on the nearest spine of its net, clear of the MIM
            xs = [at for (net, at) in spines if net == nets["bottom"]]
            if not xs:
                raise LayoutError(f"{name}: no spine of {nets['bottom']} to take its bottom plate")
            sx = min(xs, key=lambda value: abs(value - one.at(plate).cx))
            sy = one.at(mim).y2 + VIA4_TO_MIM + HALF
            canvas.stack("m3", "m5", sx, sy, nets["bottom"], f"{name} bottom plate")
            plate_at = one.at(plate)
            tx = min(max(sx, plate_at.x1 + PAD["m5"] // 2), plate_at.x2 - PAD["m5"] // 2)
            tab = PAD["m5"] // 2  # as wide as the stack's pad, which leaves no notch
            canvas.paint("m5", Rect(tx - tab, plate_at.y2 - WIRE, tx + tab, sy + tab), nets["bottom"], "bottom tab")
            if tx != sx:
                along = Rect(min(tx, sx) - tab, sy - tab, max(tx, sx) + tab, sy + tab)
                canvas.paint("m5", along, nets["bottom"], "bottom tab")
            taps.append((nets["bottom"], sx, sy))

    def ports(self, outer, nring):
        """A label on metal for each port: the supplies on their taps, every other port on its lowest track."""
        canvas = self.canvas
        canvas.label("vss", "m1", Rect(outer.x1 + 300, outer.y1 + 300, outer.x1 + 700, outer.y1 + 700))
        if nring:
            canvas.label("vdd", "m1", Rect(nring.x1 + 300, nring.y2 - 700, nring.x1 + 700, nring.y2 - 300))
        for port in self.fp.ports:
            if port in ("vss", "vdd"):
                continue
            zone = next((zone for zone in self.order if port in zone.levels), None)
            if zone is None:
                raise LayoutError(f"the port {port} has no track to carry its label")
            x1, _ = zone.span(port)
            y = zone.y(port)
            canvas.label(port, "m2", Rect(x1 - 100, y - 100, x1 + 100, y + 100))
