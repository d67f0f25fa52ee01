# flint12t rows for the front-end check

import os

import klayout.db as db

BOUNDARY = (235, 4)


def fail(text):
    # KLayout ends a macro that calls sys.exit with a text with status 0
    raise RuntimeError(f"feol_rows: {text}")


def size(layout, cell):
    """Return a cell's width and height from its boundary layer, in um."""
    layer = layout.find_layer(*BOUNDARY)
    box = cell.dbbox_per_layer(layer) if layer is not None else db.DBox()
    if box.empty():
        fail(f"{cell.name} has no boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    if abs(box.left) > 1e-6 or abs(box.bottom) > 1e-6:
        fail(f"{cell.name} does not start at the origin")
    return box.width(), box.height()


def place(top, cell, orientation, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(orientation, db.DVector(x, y))))


def main():
    names = [name for name in cells.split(",") if name]
    if not names:
        fail("no cells")
    row = float(height)
    layout = db.Layout()
    for name in set(names + [tap]):
        path = os.path.join(folder, name + ".gds")
        if not os.path.isfile(path):
            fail(f"no GDS {path}")
        layout.read(path)
    tap_cell = layout.cell(tap)
    tap_width, tap_height = size(layout, tap_cell)
    if abs(tap_height - row) > 1e-6:
        fail(f"{tap} is {tap_height} um high, not {row}")
    top = layout.create_cell("feol_rows")

    # tap, N, FN and tap over tap, FS, S and tap, one pair of rows a cell
    for index, name in enumerate(names):
        cell = layout.cell(name)
        if cell is None:
            fail(f"{name} is not in its GDS")
        cell_width, cell_height = size(layout, cell)
        if abs(cell_height - row) > 1e-6:
            fail(f"{name} is {cell_height} um high, not {row}")
        bottom = 2 * index * row
        top_edge = bottom + 2 * row
        end = tap_width + 2 * cell_width
        place(top, tap_cell, db.DTrans.R0, 0, bottom)
        place(top, cell, db.DTrans.R0, tap_width, bottom)
        place(top, cell, db.DTrans.M90, end, bottom)
        place(top, tap_cell, db.DTrans.R0, end, bottom)
        place(top, tap_cell, db.DTrans.M0, 0, top_edge)
        place(top, cell, db.DTrans.M0, tap_width, top_edge)
        place(top, cell, db.DTrans.R180, end, top_edge)
        place(top, tap_cell, db.DTrans.M0, end, top_edge)
        print(f"feol_rows: {name} at y {bottom:.2f} um")
    layout.write(out)


main()
