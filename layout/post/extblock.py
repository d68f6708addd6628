import re
import sys

import klayout.db as db

GATPOLY = (5, 0)
ACTIV = (1, 0)
POLYRES = (128, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
# A rhigh is a resistor inside a device cell named rhigh_N (layout/draw.tcl
# names the kit's device cells by kind). Its nSD is the pSD polygon around it
# (Rhi.b: pSD and nSD identical), so that polygon must hold rhigh bodies only.
RHIGH_CELL = re.compile(r"rhigh_\d+")
# Rppd.d and Rhi.e want 0.18 um of EXTBlock around the resistor's poly
ENCLOSURE_UM = 0.2
CLOSE_UM = 0.2


# Magic writes every rppd and rhigh without EXTBlock and every rhigh without
# nSD, so both are added here.
def main(source, target):
    layout = db.Layout()
    layout.read(source)
    if len(layout.top_cells()) != 1:
        sys.exit(f"error: {source} has {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()

    def region(spec, cells=None):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        shapes = top.begin_shapes_rec(index)
        if cells is not None:
            shapes.unselect_all_cells()
            for cell in cells:
                shapes.select_cells(cell)
        return db.Region(shapes)

    body = region(POLYRES) & region(PSD)
    poly = (region(GATPOLY) + region(POLYRES)).merged()
    resistors = poly.interacting(body)
    # one box a resistor, closed over the gaps between neighbouring bars,
    # which would otherwise be notches under EXTB.b (0.31 um)
    size = int(round(ENCLOSURE_UM / layout.dbu))
    close = int(round(CLOSE_UM / layout.dbu))
    boxes = db.Region([polygon.bbox().enlarged(size, size) for polygon in resistors.each()])
    block = boxes.merged().sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)

    rhigh_cells = [cell.name for cell in layout.each_cell() if RHIGH_CELL.fullmatch(cell.name)]
    rhigh = db.Region()
    for name in rhigh_cells:
        rhigh += region(POLYRES, [name])
    rhigh.merge()
    other = region(POLYRES) - rhigh
    implant = region(PSD).merged().interacting(rhigh)
    if not implant.interacting(other).is_empty():
        sys.exit(f"error: {source}: a pSD polygon holds a rhigh and another poly resistor, so nSD cannot equal its pSD")
    if not implant.interacting(region(ACTIV)).is_empty():
        sys.exit(f"error: {source}: a pSD polygon holds a rhigh and diffusion, so nSD cannot equal its pSD")
    if rhigh.count() and rhigh.not_inside(implant).count():
        sys.exit(f"error: {source}: a rhigh body lies outside pSD")
    top.shapes(layout.layer(*NSD)).insert(implant)

    layout.write(target)
    print(f"extblock: {resistors.count()} poly resistors covered, {rhigh.count()} of them rhigh, in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
