import pathlib
import sys
import tomllib

import klayout.db as db

BOUNDARY = (189, 4)
PIN_LAYERS = {"metal1": (8, 0, 2, 25), "metal2": (10, 0, 2, 25)}
RAILS = ["VDD", "VSS"]
TRACKS = ["VBN", "VBP", "STBY"]
SCHEMATIC_PITCH = 400


# CONFIGURATION
def library_cells(path):
    with open(path, "rb") as handle:
        document = tomllib.load(handle)
    cells = document.get("library", {}).get("cells")
    if not cells:
        raise SystemExit(f"cml_row: {path} names no library cells")
    return cells


# SEQUENCE
# A circuit through every ordered pair of cells (an Euler circuit of the
# complete graph with loops) puts each pair side by side once. At a cell's
# pair with itself, its mirror image is put between, so that the cell
# meets its mirror on the right and on the left.
def pair_circuit(cells):
    remaining = {cell: list(cells) for cell in cells}
    stack = [cells[0]]
    path = []
    while stack:
        cell = stack[-1]
        if remaining[cell]:
            stack.append(remaining[cell].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def sequence(cells):
    entries = []
    mirrored = set()
    circuit = pair_circuit(cells)
    for index, cell in enumerate(circuit):
        entries.append((cell, False))
        following = circuit[index + 1] if index + 1 < len(circuit) else None
        if following == cell and cell not in mirrored:
            entries += [(cell, True), (cell, False)]
            mirrored.add(cell)
    return entries


# CELLS
def drawn(layout, cell):
    layers = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        texts = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
        if not region.is_empty() or texts:
            layers[(info.layer, info.datatype)] = (sorted(str(polygon) for polygon in region.each()), texts)
    return layers


def read_cells(cells, gds_folder):
    library = db.Layout()
    library.dbu = 0.001
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.SkipNewCell
    for name in cells:
        path = gds_folder / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"cml_row: {path} is missing")
        single = db.Layout()
        single.read(str(path))
        if abs(single.dbu - library.dbu) > 1e-12:
            raise SystemExit(f"cml_row: {path} has a database unit of {single.dbu} um")
        if not single.has_cell(name):
            raise SystemExit(f"cml_row: {path} has no cell {name}")

        # Generated device cells are named by their parameters, so a
        # second copy under one name must be the same device.
        # Magic may write one device with repeated shapes, so copies are
        # compared by what they draw.
        for cell in single.each_cell():
            if library.has_cell(cell.name) and drawn(library, library.cell(cell.name)) != drawn(single, cell):
                raise SystemExit(f"cml_row: cell {cell.name} of {path} differs from the one already read")
        library.read(str(path), options)
    return library


def boundary(library, name):
    cell = library.cell(name)
    boxes = list(cell.shapes(library.layer(*BOUNDARY)).each())
    if len(boxes) != 1:
        raise SystemExit(f"cml_row: {name} has {len(boxes)} prBoundary shapes, expected one")
    box = boxes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise SystemExit(f"cml_row: {name}'s prBoundary does not start at 0 0")
    return box.width(), box.height()


# Pin shapes of a cell's rails and tracks, by name, as boxes.
def band_pins(library, name):
    cell = library.cell(name)
    pins = {}
    for layer, (drawing, datatype, pin, label) in PIN_LAYERS.items():
        texts = [shape.text for shape in cell.shapes(library.layer(drawing, label)).each() if shape.is_text()]
        for shape in cell.shapes(library.layer(drawing, pin)).each():
            box = shape.bbox()
            for text in texts:
                point = db.Point(text.x, text.y)
                if box.contains(point) and text.string in RAILS + TRACKS:
                    pins[text.string] = (layer, box)
    missing = [net for net in RAILS + TRACKS if net not in pins]
    if missing:
        raise SystemExit(f"cml_row: {name} has no pin shape for {' '.join(missing)}")
    return pins


# PLACEMENT
# The lower row stands as drawn. The upper row holds the same sequence
# reversed, mirrored about the x axis onto the lower row's VDD rail, so
# that different cells meet across the rail.
def place(library, entries, height):
    top = library.create_cell("cml_row")
    rows = {"lower": entries, "upper": list(reversed(entries))}
    placed = {}
    width = 0
    for row, row_entries in rows.items():
        x = 0
        placed[row] = []
        for cell, mirrored in row_entries:
            cell_width, cell_height = boundary(library, cell)
            if cell_height != height:
                raise SystemExit(f"cml_row: {cell} is {cell_height} high, not {height}")
            if row == "lower":
                trans = db.Trans(db.Trans.M90, x + cell_width, 0) if mirrored else db.Trans(x, 0)
            else:
                trans = db.Trans(db.Trans.R180, x + cell_width, 2 * height) if mirrored else db.Trans(db.Trans.M0, x, 2 * height)
            top.insert(db.CellInstArray(library.cell(cell).cell_index(), trans))
            placed[row].append((cell, mirrored, x))
            x += cell_width
        width = max(width, x)
    top.shapes(library.layer(*BOUNDARY)).insert(db.Box(0, 0, width, 2 * height))
    return top, placed


# PORTS
# Each rail and track gets a labelled pin on its row's first cell. The
# upper row's tracks are nets of their own; VDD is shared and VSS meets
# through the substrate.
def port_names(row):
    names = {net: net for net in RAILS + TRACKS}
    if row == "upper":
        names.update({track: f"{track}_upper" for track in TRACKS})
    return names


def label_ports(library, top, placed, height):
    first = placed["lower"][0][0]
    pins = band_pins(library, first)
    for row, mirror in (("lower", db.Trans(0, 0)), ("upper", db.Trans(db.Trans.M0, 0, 2 * height))):
        names = port_names(row)
        for net, (layer, box) in pins.items():
            if row == "upper" and net == "VDD":
                continue
            drawing, datatype, pin, label = PIN_LAYERS[layer]
            first_width = boundary(library, placed[row][0][0])[0]
            segment = mirror * db.Box(0, box.bottom, min(first_width, 1000), box.top)
            top.shapes(library.layer(drawing, datatype)).insert(segment)
            top.shapes(library.layer(drawing, pin)).insert(segment)
            top.shapes(library.layer(drawing, label)).insert(db.Text(names[net], db.Trans(segment.center())))


# SCHEMATIC
def symbol_pins(path):
    pins = []
    for line in path.read_text().splitlines():
        if not line.startswith("B 5 "):
            continue
        fields = line.split(maxsplit=6)
        x0, y0, x1, y1 = (float(value) for value in fields[2:6])
        name = [item.split("=", 1)[1] for item in fields[6].strip("{}").split() if item.startswith("name=")]
        if not name:
            raise SystemExit(f"cml_row: a pin of {path} has no name")
        pins.append((name[0], (x0 + x1) / 2, (y0 + y1) / 2))
    if not pins:
        raise SystemExit(f"cml_row: {path} has no pins")
    return pins


def write_schematic(path, placed, symbol_folder):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {generated by layout/cml_row.py from the library's cell list; not edited by hand} 0 -200 0 0 0.4 0.4 {}"]
    ports = ["VDD", "VSS"] + TRACKS + [f"{track}_upper" for track in TRACKS]
    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} {index * 200} -100 0 0 {{name=p{index} lab={port}}}")
    label = 0
    for row_index, (row, entries) in enumerate(placed.items()):
        names = port_names(row)
        for index, (cell, mirrored, x) in enumerate(entries):
            instance = f"x{row}{index}"
            origin_x = index * SCHEMATIC_PITCH
            origin_y = row_index * SCHEMATIC_PITCH * 2
            lines.append(f"C {{{cell}.sym}} {origin_x} {origin_y} 0 0 {{name={instance}}}")
            for pin, pin_x, pin_y in symbol_pins(symbol_folder / f"{cell}.sym"):
                net = names.get(pin, f"{instance}_{pin}")
                lines.append(f"C {{lab_pin.sym}} {origin_x + pin_x:g} {origin_y + pin_y:g} 0 0 {{name=l{label} lab={net}}}")
                label += 1
    path.write_text("\n".join(lines) + "\n")


# Plan of the array, one instance a line, for reading back.
def write_plan(path, placed):
    with open(path, "w") as handle:
        for row, entries in placed.items():
            for index, (cell, mirrored, x) in enumerate(entries):
                handle.write(f"{row} {index} {cell} {'mirrored' if mirrored else 'upright'} {x / 1000:.3f}\n")


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: cml_row.py CONFIG GDS_FOLDER SCHEMATIC_FOLDER")
    config, gds_folder, schematic_folder = (pathlib.Path(argument) for argument in arguments)
    cells = library_cells(config)
    library = read_cells(cells, gds_folder)
    heights = {boundary(library, cell)[1] for cell in cells}
    if len(heights) != 1:
        raise SystemExit(f"cml_row: the cells have {len(heights)} heights")
    height = heights.pop()
    entries = sequence(cells)
    top, placed = place(library, entries, height)
    label_ports(library, top, placed, height)

    # Only the array and what it places are written.
    keep = {top.cell_index()} | set(top.called_cells())
    for cell in list(library.each_cell()):
        if cell.cell_index() not in keep:
            library.delete_cell(cell.cell_index())
    library.write(str(gds_folder / "cml_row.gds"))

    schematic_folder.mkdir(parents=True, exist_ok=True)
    write_schematic(schematic_folder / "cml_row.sch", placed, pathlib.Path("xschem"))
    write_plan(schematic_folder / "cml_row.plan", placed)
    count = sum(len(entries) for entries in placed.values())
    print(f"cml_row: {count} cells in 2 rows, {top.bbox().width() / 1000:.2f} um wide")


if __name__ == "__main__":
    main(sys.argv[1:])
