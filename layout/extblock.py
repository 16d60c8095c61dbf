# ---------------------------------------------------------------------------
# extblock.py : EXTBlock over the rppd bodies of a Magic GDS
# ---------------------------------------------------------------------------
# Magic writes rppd without the EXTBlock layer (111/0) that makes the kit's
# LVS see a resistor, so it is added over each rppd cell's poly, 0.18 um out.

import sys

import klayout.db as db

GATPOLY   = (5, 0)
EXTBLOCK  = (111, 0)
SURROUND  = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    block = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        region = db.Region(cell.begin_shapes_rec(poly))
        if region.is_empty():
            raise SystemExit(f"{path}: {cell.name} has no poly")
        grow = int(round(SURROUND / layout.dbu))
        cell.shapes(block).insert(db.Box(region.bbox()).enlarged(grow, grow))
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py LAYOUT.gds")
    print(f"EXTBlock over {add_extblock(sys.argv[1])} rppd cell(s)")
