# LEF abstract of a drawn block: its outline, a pin for each labelled net, the rest of its metal as obstruction
import argparse
import sys

import klayout.db as db

# drawing and label layers, and the name each routing layer has in the kit's technology LEF
METALS = [
    ("li1", (67, 20), (67, 5)),
    ("met1", (68, 20), (68, 5)),
    ("met2", (69, 20), (69, 5)),
    ("met3", (70, 20), (70, 5)),
    ("met4", (71, 20), (71, 5)),
    ("met5", (72, 20), (72, 5)),
]
USE = {"vdd": "POWER", "vss": "GROUND"}


class LefError(Exception):
    pass


def rectangles(region):
    # every polygon here is Manhattan, so its horizontal trapezoids are rectangles
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if piece.num_points() != 4 or piece.area() != box.area():
                raise LefError(f"shape at {box} is not Manhattan")
            yield box


def abstract(layout, cell):
    """Pins and obstructions as {name: [(layer, box)]} and {layer: [box]}, in database units."""
    pins = {}
    obstruction = {}
    for name, drawing, text in METALS:
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*drawing))).merged()
        taken = db.Region()
        for shape in cell.each_shape(layout.layer(*text)):
            if not shape.is_text():
                continue
            label = shape.text
            point = db.Box(label.trans.disp - db.Vector(1, 1), label.trans.disp + db.Vector(1, 1))
            under = metal.interacting(db.Region(point))
            if under.is_empty():
                raise LefError(f"label {label.string} on {name} lies on no {name} shape")
            pins.setdefault(label.string, [])
            for box in rectangles(under):
                pins[label.string].append((name, box))
            taken += under
        rest = metal - taken
        if not rest.is_empty():
            obstruction[name] = list(rectangles(rest))
    return pins, obstruction


def write(gds, lef_path):
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds} has {len(tops)} top cells")
    cell = tops[0]
    outline = cell.bbox()
    if outline.empty():
        raise LefError(f"{gds} is empty")
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{cell.name} starts at {outline.left},{outline.bottom}, not at the origin")
    pins, obstruction = abstract(layout, cell)
    if not pins:
        raise LefError(f"{cell.name} has no labelled pin")

    unit = layout.dbu

    def rect(box):
        return (f"RECT {box.left * unit:.3f} {box.bottom * unit:.3f} "
                f"{box.right * unit:.3f} {box.top * unit:.3f} ;")

    lines = ['VERSION 5.7 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}",
             "  CLASS BLOCK ;", f"  FOREIGN {cell.name} ;", "  ORIGIN 0 0 ;",
             f"  SIZE {outline.width() * unit:.3f} BY {outline.height() * unit:.3f} ;"]
    for name in sorted(pins):
        lines += [f"  PIN {name}", "    DIRECTION INOUT ;", f"    USE {USE.get(name, 'SIGNAL')} ;", "    PORT"]
        for layer, box in pins[name]:
            lines += [f"      LAYER {layer} ;", f"        {rect(box)}"]
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    for layer in (name for name, _, _ in METALS):
        if layer in obstruction:
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      {rect(box)}" for box in obstruction[layer]]
    lines += ["  END", f"END {cell.name}", "END LIBRARY"]
    with open(lef_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return pins, obstruction


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("lef")
    args = parser.parse_args()
    try:
        pins, _ = write(args.gds, args.lef)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"{args.lef}: {len(pins)} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
