# EXTBlock (111/0) over every rppd, which Magic writes without it.
# $PYTHON_EXE layout/post/extblock.py IN.gds OUT.gds

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)
# Rppd.d wants 0.18 um of EXTBlock around the resistor's poly
ENCLOSURE_UM = 0.2
CLOSE_UM = 0.2


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    if layout.top_cells() == [] or len(layout.top_cells()) != 1:
        sys.exit(f"error: {source} has {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()

    def region(spec):
        index = layout.find_layer(*spec)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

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
    layout.write(target)
    print(f"extblock: {resistors.count()} rppd covered in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
