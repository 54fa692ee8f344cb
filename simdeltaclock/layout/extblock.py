"""EXTBlock over rppd bodies"""

# usage: python extblock.py IN.gds OUT.gds TOP

import sys

GROW_NM = 180
POLYRES, GATPOLY, EXTBLOCK = (128, 0), (5, 0), (111, 0)


def add_extblock(source, target, top):
    import klayout.db as db

    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(top):
        raise SystemExit(f"extblock: {source} has no cell {top}")
    cell = layout.cell(top)
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*POLYRES)))
    heads = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    grow = round(GROW_NM / (layout.dbu * 1000))
    count = 0
    for body in bodies.each_merged():
        piece = db.Region(body)
        piece = (piece + heads.interacting(piece)).merged()
        cell.shapes(layout.layer(*EXTBLOCK)).insert(piece.sized(grow))
        box = body.bbox()
        x, y = box.center().x * layout.dbu, box.center().y * layout.dbu
        print(f"extblock: rppd body at ({x:.3f}, {y:.3f}) um covered")
        count += 1
    layout.write(target)
    print(f"extblock: {count} rppd bodies covered, wrote {target}")


# klayout -zz -r extblock.py -rd source=IN.gds -rd target=OUT.gds -rd top=TOP
if "source" in globals() and "target" in globals():
    add_extblock(globals()["source"], globals()["target"], globals().get("top", "ota"))
elif __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: extblock.py IN.gds OUT.gds TOP")
    add_extblock(*sys.argv[1:])
