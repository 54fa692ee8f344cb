"""Cells of the kit's device generators"""

import hashlib
from dataclasses import dataclass, field

from simdeltaclock.layout import magic
from simdeltaclock.layout.geometry import Rect, bound

# Parameters given to every generator call, past the sizes. See libs.tech/magic/ihp-sg13g2-*.tcl.
# MOS: gate contacts on one side only, and no vias: the router draws them where each net runs.
MOS = {"m": 1, "guard": 0, "doverlap": 1, "poverlap": 0, "diffcov": 100, "polycov": 100,
       "viasrc": 0, "viadrn": 0, "viagate": 0, "gate_ring": 0, "ccols": 1}
# rppd: no ring of its own and no bar contacts (CntB.h1); cap_cmim: no ring (it would become cap_rfcmim)
RPPD = {"m": 1, "nx": 1, "guard": 0, "bar": 0, "snake": 0, "vias": 1}
CMIM = {"nx": 1, "ny": 1, "dummy": 0, "upcontact": 0}

DIFFUSION = {"ndiff", "pdiff", "ndiffc", "pdiffc", "nmos", "pmos"}


@dataclass(frozen=True)
class Spec:
    """One generated cell: the generator and its parameters."""

    gencell: str  # sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim
    params: tuple  # ((key, value), ...) in a fixed order

    @classmethod
    def mos(cls, model, w, l, nf, gates="top"):
        """A transistor of nf fingers, each w um wide; gate contacts on the top or the bottom."""
        top = 1 if gates == "top" else 0
        params = {"w": w, "l": l, "nf": nf, **MOS, "topc": top, "botc": 1 - top,
                  "conn_gates": 1 if nf > 1 else 0}
        return cls(model, tuple(params.items()))

    @classmethod
    def rppd(cls, w, l):
        return cls("rppd", tuple({"w": w, "l": l, **RPPD}.items()))

    @classmethod
    def cmim(cls, w, l):
        return cls("cap_cmim", tuple({"w": w, "l": l, **CMIM}.items()))

    @property
    def key(self):
        """A short name for Tcl variables and probe files."""
        text = self.gencell + repr(self.params)
        return f"{self.gencell}_{hashlib.sha1(text.encode()).hexdigest()[:8]}"

    def words(self, ports):
        """The generator's parameters as Tcl words."""
        values = dict(self.params) | {"doports": ports}
        return " ".join(f"{key} {_tcl_value(value)}" for key, value in values.items())

    def tcl_make(self, ports=0):
        """Tcl that generates the cell and keeps its name in a variable named after the key."""
        return f"set {self.key} [magic::gencell_makecell sg13g2::{self.gencell} {self.words(ports)}]"


def _tcl_value(value):
    if isinstance(value, float):
        return f"{value:g}"
    return str(value)


@dataclass
class Cell:
    """A generated cell as read back: its layers and labels in nm, about the cell's origin."""

    spec: Spec
    layers: dict
    labels: list
    bbox: Rect = None
    features: dict = field(default_factory=dict)

    def rects(self, *names):
        return [rect for name in names for rect in self.layers.get(name, [])]


def mos_features(cell):
    """Diffusion, S/D contacts (left to right, drain first), gate contact metal, poly and well."""
    diff = bound(cell.rects(*DIFFUSION))
    contacts = sorted(cell.rects("ndiffc", "pdiffc"), key=lambda rect: rect.x1)
    if len(contacts) != dict(cell.spec.params)["nf"] + 1:
        fingers = dict(cell.spec.params)["nf"]
        raise magic.LayoutError(f"{cell.spec.key}: {len(contacts)} S/D contacts for nf = {fingers}")
    # The generator puts the first drain on the west side and alternates (doverlap 1).
    roles = ["d" if n % 2 == 0 else "s" for n in range(len(contacts))]
    for text, _, rect in cell.labels:
        at = [n for n, contact in enumerate(contacts) if contact.x1 <= rect.x1 <= contact.x2]
        if at and text[0].lower() in "ds" and roles[at[0]] != text[0].lower():
            raise magic.LayoutError(f"{cell.spec.key}: the contact at x = {rect.x1} nm is {text}, "
                                    f"not {roles[at[0]]}")
    polycont = cell.rects("polycont")
    gate = bound(polycont + [rect for rect in cell.rects("metal1") if rect.y1 >= diff.y2 or rect.y2 <= diff.y1])
    poly = bound(cell.rects("poly", "polycont", "nmos", "pmos"))
    wells = cell.rects("nwell")
    return {"diff": diff, "contacts": list(zip(roles, contacts)), "gate": gate, "poly": poly,
            "well": bound(wells) if wells else None}


def rppd_features(cell):
    """The body, and the metal2 pad at each end: R1 on top, R2 at the bottom."""
    body = bound(cell.rects("ppolyres"))
    pads = cell.rects("metal2", "via1")
    top = bound([rect for rect in pads if rect.y1 > body.cy])
    bottom = bound([rect for rect in pads if rect.y2 < body.cy])
    return {"body": body, "R1": top, "R2": bottom}


def cmim_features(cell):
    """The bottom plate (Metal5), the MIM and the top plate contact (TopMetal1)."""
    return {"plate": bound(cell.rects("metal5")), "mim": bound(cell.rects("mimcap", "mimcapcontact")),
            "top": bound(cell.rects("mimcapcontact"))}


FEATURES = {"sg13_lv_nmos": mos_features, "sg13_lv_pmos": mos_features, "rppd": rppd_features,
            "cap_cmim": cmim_features}


def probe(specs, folder):
    """Generate each cell once in Magic, save it, and read back its geometry: {Spec: Cell}."""
    specs = list(dict.fromkeys(specs))
    lines = ["load probe -silent"]
    for spec in specs:
        lines += [spec.tcl_make(ports=1), f"load ${spec.key}", f"save {spec.key}", "load probe -silent"]
    magic.run(magic.wrap("\n".join(lines)), folder, "probe")
    cells = {}
    for spec in specs:
        path = folder / f"{spec.key}.mag"
        if not path.is_file():
            raise magic.LayoutError(f"the probe run wrote no {path}")
        layers, labels = magic.read_mag(path)
        if not layers:
            raise magic.LayoutError(f"{spec.gencell} drew nothing for {dict(spec.params)}; see {folder}/probe.log")
        cell = Cell(spec, layers, labels)
        cell.bbox = bound(rect for rects in layers.values() for rect in rects)
        cell.features = FEATURES[spec.gencell](cell)
        cells[spec] = cell
    return cells
