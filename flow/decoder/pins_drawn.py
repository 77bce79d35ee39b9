"""Copy the routed decoder's GDS with metal drawn under every pin shape.

usage: $PYTHON_EXE pins_drawn.py IN.gds OUT.gds

The flow writes each pin on the pin layer alone, and its label sits where the
route does not reach, so an extraction would find every port unconnected.
"""
import sys

import klayout.db as db

METALS = [(68, "met1"), (69, "met2"), (70, "met3"), (71, "met4"), (72, "met5")]
PIN, DRAWING = 16, 20


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    for number, _ in METALS:
        pins = top.shapes(layout.layer(number, PIN))
        drawn = top.shapes(layout.layer(number, DRAWING))
        for shape in pins.each():
            if shape.is_box() or shape.is_polygon():
                drawn.insert(shape.polygon)
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    main(*sys.argv[1:])
