import sys

import klayout.db as db

# apart by more than the latch-up reach (LU.a), so that no cell borrows the
# ties of its neighbour
GAP_UM = 50.0


def main(target, sources):
    layout = db.Layout()
    layout.dbu = 0.001
    floor = layout.create_cell("floor")
    x = 0.0
    for source in sources:
        part = db.Layout()
        part.read(source)
        if len(part.top_cells()) != 1:
            sys.exit(f"error: {source} has {len(part.top_cells())} top cells, not one")
        if part.dbu != layout.dbu:
            sys.exit(f"error: {source} has a database unit of {part.dbu} um")
        top = part.top_cell()
        if layout.has_cell(top.name):
            sys.exit(f"error: {source}: a cell {top.name} is placed already")
        cell = layout.create_cell(top.name)
        cell.copy_tree(top)
        box = cell.dbbox()
        floor.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, 0.0)))
        print(f"span {top.name} {x:.3f} {x + box.width():.3f}")
        x += box.width() + GAP_UM
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: floor_merge.py OUT.gds IN.gds...")
    main(sys.argv[1], sys.argv[2:])
