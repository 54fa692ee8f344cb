"""Labels, EXTBlock and rings read from a GDS"""

# usage: python gdsfacts.py GDS TOP RINGS

import json
import sys

ACTIV, GATPOLY, PSD, NWELL, CONT, METAL1, POLYRES, EXTBLOCK, MIM = (
    (1, 0), (5, 0), (14, 0), (31, 0), (6, 0), (8, 0), (128, 0), (111, 0), (36, 0))
METALS = (8, 10, 30, 50, 67, 126, 134)  # Metal1 to TopMetal2


def facts(gds, top, rings):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(top):
        raise SystemExit(f"gdsfacts: {gds} has no cell {top}")
    cell = layout.cell(top)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    def um(point):
        return [round(point.x * dbu, 3), round(point.y * dbu, 3)]

    found = {"resistors": [], "labels": {}, "rings": []}
    block = region(EXTBLOCK)
    for body in region(POLYRES).each():
        covered = db.Region(body).inside(block).count() == 1
        found["resistors"].append({"at": um(body.bbox().center()), "covered": covered})

    # labels of the top cell on a metal layer, and whether each lies on that metal as drawn
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS:
            continue
        drawn = region((info.layer, 0))
        for text in cell.shapes(index).each():
            if text.is_text():
                point = text.text.trans.disp
                spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                on = not drawn.interacting(spot).is_empty()
                found["labels"].setdefault(text.text.string, []).append([info.layer, *um(point), on])

    activ, psd, nwell, metal1 = region(ACTIV), region(PSD), region(NWELL), region(METAL1)
    taps = {"p": (activ & psd) - nwell, "n": (activ & nwell) - psd}
    devices = {"nmos": activ - psd - nwell, "pmos": activ & psd & nwell}
    everything = db.Region()
    for layer in (ACTIV, GATPOLY, POLYRES, MIM, METAL1, NWELL):
        everything += region(layer)
    for entry in rings:
        problems = []
        tap = taps[entry["tap"]]
        closed = [polygon for polygon in tap.each() if polygon.holes() > 0]
        if not closed:
            problems = [f"no closed {entry['tap']}+ tap ring is drawn"]
            found["rings"].append({"name": entry["name"], "problems": problems})
            continue
        ring = db.Region()
        for polygon in closed:
            ring.insert(polygon)
        if (region(CONT) & ring).is_empty():
            problems.append("the ring has no contacts")
        net = entry.get("net")
        if net:
            labels = found["labels"].get(net, [])
            ring_metal = metal1.interacting(ring)
            if not any(layer == METAL1[0] and not ring_metal.interacting(db.Region(db.Box(
                    round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1))).is_empty()
                    for layer, x, y, _ in labels):
                problems.append(f"no {net} label lies on the ring's Metal1")
        if entry.get("around") == "cell":
            hull = db.Region()
            for polygon in closed:
                hull.insert(db.Polygon(list(polygon.each_point_hull())))
            outside = everything - hull
            if not outside.is_empty():
                near = um(outside.bbox().center())
                problems.append(f"{outside.count()} shapes lie outside the ring, first near {near}")
        kind = entry.get("holes")
        if kind:
            holes = db.Region()
            for polygon in closed:
                for n in range(polygon.holes()):
                    holes.insert(db.Polygon(list(polygon.each_point_hole(n))))
            loose = devices[kind].not_inside(holes)
            if not loose.is_empty():
                near = um(loose.bbox().center())
                problems.append(f"{loose.count()} {kind} diffusions lie in no opening of the ring, "
                                f"first near {near}")
        found["rings"].append({"name": entry["name"], "problems": problems})
    return found


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: gdsfacts.py GDS TOP RINGS")
    rings = json.loads(sys.argv[3])
    print(json.dumps(facts(sys.argv[1], sys.argv[2], rings)))
