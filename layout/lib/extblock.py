import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


# Magic leaves EXTBlock out of the rppd it writes. It covers the resistor's
# poly grown by 0.18 um, as the kit's Magic output style would draw it.
def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*GATPOLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
        if db.Region(cell.shapes(body)).is_empty():
            raise SystemExit(f"{path}: {cell.name} has no resistor body")
        cell.shapes(block).clear()
        cell.shapes(block).insert(region.sized(grow).merged())
        count += 1
    layout.write(path)
    return count


if __name__ == "__main__":
    for name in sys.argv[1:]:
        print(f"{name}: EXTBlock on {add_extblock(name)} rppd cells")
