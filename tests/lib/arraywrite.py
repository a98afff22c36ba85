import sys

import klayout.db as db

BOUNDARY = (189, 4)


# Writes the GDS of an array plan: "cell NAME WIDTH HEIGHT" defines a cell
# as its prBoundary; "lower" and "upper" list a row's cells from the left,
# NAME~ being the mirror image, NAME^ the cell turned a quarter, and +UM a
# gap before the next cell.
def write(plan, path):
    layout = db.Layout()
    layout.dbu = 0.001
    sizes = {}
    rows = {}
    for line in open(plan).read().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "cell":
            name, width, height = words[1], round(float(words[2]) * 1000), round(float(words[3]) * 1000)
            cell = layout.create_cell(name)
            cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, width, height))
            sizes[name] = (width, height)
        elif words[0] in ("lower", "upper"):
            rows[words[0]] = words[1:]
        else:
            raise SystemExit(f"{plan}: cannot read '{line}'")
    top = layout.create_cell("cml_row")
    for row, tokens in rows.items():
        x = 0
        for token in tokens:
            if token.startswith("+"):
                x += round(float(token[1:]) * 1000)
                continue
            name = token.rstrip("~^")
            width, height = sizes[name]
            if token.endswith("~"):
                rotation = db.Trans.M90 if row == "lower" else db.Trans.R180
                trans = db.Trans(rotation, x + width, 0 if row == "lower" else 2 * height)
            elif token.endswith("^"):
                trans = db.Trans(db.Trans.R90, x + height, 0 if row == "lower" else height)
            else:
                trans = db.Trans(x, 0) if row == "lower" else db.Trans(db.Trans.M0, x, 2 * height)
            top.insert(db.CellInstArray(layout.cell(name).cell_index(), trans))
            x += width
    layout.write(path)


if __name__ == "__main__":
    write(*sys.argv[1:])
