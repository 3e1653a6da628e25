"""Draw a made-up layout for the finger-merge tests: python3 tests/merge_layout.py LAYOUT.json OUT.gds

Needs the klayout module ($PYTHON_EXE). Boxes are in um, on the kit's layer numbers.
"""

import json
import sys

import klayout.db as db

LAYERS = {"activ": (1, 0), "poly": (5, 0), "psd": (14, 0), "metal1": (8, 0)}


def draw(description, output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(description["top"])
    layers = {name: layout.layer(*pair) for name, pair in LAYERS.items()}

    def shapes(cell, boxes):
        for name, items in boxes.items():
            if name in LAYERS:
                for x0, y0, x1, y1 in items:
                    cell.shapes(layers[name]).insert(db.DBox(x0, y0, x1, y1))

    cells = {}
    for name, boxes in description["cells"].items():
        cells[name] = layout.create_cell(name)
        shapes(cells[name], boxes)
    for instance in description["instances"]:
        rotation = db.DTrans.M0 if instance.get("mirror") else db.DTrans.R0
        trans = db.DTrans(rotation, db.DVector(instance["x"], instance["y"]))
        top.insert(db.DCellInstArray(cells[instance["cell"]].cell_index(), trans))
    shapes(top, description.get("top_shapes", {}))
    layout.write(output)


if __name__ == "__main__":
    draw(json.load(open(sys.argv[1])), sys.argv[2])
