import sys

import klayout.db as db

IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TEXT = (63, 0)


def read_marks(path):
    pins = []
    texts = []
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        sys.exit(f"error: cannot read marks {path}: {error}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "pin" and len(words) == 6:
                pins.append((words[1], [float(v) for v in words[2:]]))
            elif words[0] == "text" and len(words) == 4:
                texts.append((words[1], float(words[2]), float(words[3])))
            else:
                raise ValueError
        except ValueError:
            sys.exit(f"error: {path}:{number}: unreadable mark '{line}'")
    if not pins or not texts:
        sys.exit(f"error: {path} holds no pin or no text")
    return pins, texts


# Magic has no layer for the IND pins, their texts and the inductor3 text, so
# they are drawn here from the marks file that the spiral generator writes.
def main(source, marks, target):
    pins, texts = read_marks(marks)
    layout = db.Layout()
    layout.read(source)
    if len(layout.top_cells()) != 1:
        sys.exit(f"error: {source} has {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    pin_layer = layout.layer(*IND_PIN)
    pin_text = layout.layer(*IND_TEXT)
    text_layer = layout.layer(*TEXT)
    for name, (x1, y1, x2, y2) in pins:
        box = db.DBox(x1, y1, x2, y2)
        top.shapes(pin_layer).insert(box)
        top.shapes(pin_text).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
    for name, x, y in texts:
        top.shapes(text_layer).insert(db.DText(name, db.DTrans(x, y)))
    layout.write(target)
    print(f"indmarks: {len(pins)} pins and {len(texts)} text in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: indmarks.py IN.gds MARKS OUT.gds")
    main(*sys.argv[1:])
