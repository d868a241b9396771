"""GDS edits that turn a built primitive into a check case"""

import gdstk

DIFF, POLY = (65, 20), (66, 20)
CAPM = (89, 44)
LAYERS = {"tap": (65, 44), "met1": (68, 20), "met2": (69, 20)}


def on(cell, layer):
    return [p for p in cell.polygons if (p.layer, p.datatype) == layer]


def gate_rows(cell):
    """Gates (diffusion under poly) in rows from the bottom, each row left to right"""
    rows = {}
    for gate in gdstk.boolean(on(cell, DIFF), on(cell, POLY), "and"):
        (x0, y0), _ = gate.bounding_box()
        rows.setdefault(round(y0 * 1000), []).append(gate)
    return [sorted(row, key=lambda g: g.bounding_box()[0][0]) for _, row in sorted(rows.items())]


def poly_over(cell, gate):
    return [p for p in on(cell, POLY) if gdstk.boolean(p, gate, "and")]


def move_gates(cell, row, gates, dx=0, dy=0):
    # move the poly of each chosen gate, which moves the gate within its diffusion
    chosen = [gate_rows(cell)[row][index] for index in gates]
    for gate in chosen:
        for polygon in poly_over(cell, gate):
            polygon.translate(dx / 1000, dy / 1000)


def unit_rows(cell):
    """MiM caps in rows from the bottom, each row left to right"""
    rows = {}
    for cap in gdstk.boolean(on(cell, CAPM), [], "or"):
        (x0, y0), _ = cap.bounding_box()
        rows.setdefault(round(y0 * 1000), []).append(cap)
    return [sorted(row, key=lambda c: c.bounding_box()[0][0]) for _, row in sorted(rows.items())]


def move_units(cell, row, units, dx=0, dy=0):
    # move the capm of each chosen unit, which moves the cap over its plates
    chosen = [unit_rows(cell)[row][index] for index in units]
    for cap in chosen:
        for polygon in on(cell, CAPM):
            if gdstk.boolean(polygon, cap, "and"):
                polygon.translate(dx / 1000, dy / 1000)


def keep_gate(cell, row, index, reach=290):
    # keep one finger of the row with the diffusion `reach` nm either side of it
    gates = gate_rows(cell)[row]
    (x0, y0), (x1, y1) = gates[index].bounding_box()
    doomed = {id(p) for k, gate in enumerate(gates) if k != index for p in poly_over(cell, gate)}
    for polygon in [p for p in cell.polygons if id(p) in doomed]:
        cell.remove(polygon)
    band = gdstk.rectangle((-1e4, y0), (1e4, y1))
    keep = gdstk.rectangle((x0 - reach / 1000, y0), (x1 + reach / 1000, y1))
    in_row = [p for p in on(cell, DIFF) if gdstk.boolean(p, band, "and")]
    for polygon in in_row:
        cell.remove(polygon)
    cell.add(*gdstk.boolean(in_row, keep, "and", layer=DIFF[0], datatype=DIFF[1]))


def cut(cell, layer, side, length):
    # cut a gap of `length` nm across one side of the layer's outline
    key = LAYERS[layer]
    shapes = on(cell, key)
    (x0, y0), (x1, y1) = gdstk.Polygon(
        [p for s in shapes for p in s.points]).bounding_box() if shapes else ((0, 0), (0, 0))
    half, depth = length / 2000, 0.5
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    box = {
        "right": ((x1 - depth, ym - half), (x1 + 0.01, ym + half)),
        "left": ((x0 - 0.01, ym - half), (x0 + depth, ym + half)),
        "top": ((xm - half, y1 - depth), (xm + half, y1 + 0.01)),
        "bottom": ((xm - half, y0 - 0.01), (xm + half, y0 + depth)),
    }[side]
    kept = gdstk.boolean(shapes, gdstk.rectangle(*box), "not", layer=key[0], datatype=key[1])
    for polygon in shapes:
        cell.remove(polygon)
    cell.add(*kept)


def bridge(cell, first, second):
    # join two port labels by a metal2 strip from one to the other
    points = {label.text: label.origin for label in cell.labels}
    (xa, ya), (_, yb) = points[first], points[second]
    cell.add(gdstk.rectangle((xa - 0.15, min(ya, yb) - 0.15), (xa + 0.15, max(ya, yb) + 0.15),
                             layer=LAYERS["met2"][0], datatype=LAYERS["met2"][1]))


def drop_label(cell, text):
    for label in [label for label in cell.labels if label.text == text]:
        cell.remove(label)


def empty(cell):
    for item in list(cell.polygons) + list(cell.labels) + list(cell.paths):
        cell.remove(item)


def subcell(library, cell, dx, dy):
    # move everything into a child cell placed once in a new top cell
    cell.name = cell.name + "_inner"
    top = library.new_cell(cell.name.removesuffix("_inner") + "_top")
    top.add(gdstk.Reference(cell, (dx / 1000, dy / 1000)))
    return top


def apply(path, edits):
    """Apply the case's edits to the GDS at path, in order, and rewrite it"""
    library = gdstk.read_gds(path)
    cell = library.top_level()[0]
    tail = None
    for edit in edits:
        if "move_gates" in edit:
            move_gates(cell, edit.get("row", 0), edit["move_gates"], edit.get("dx", 0), edit.get("dy", 0))
        elif "move_units" in edit:
            move_units(cell, edit.get("row", 0), edit["move_units"], edit.get("dx", 0), edit.get("dy", 0))
        elif "keep_gate" in edit:
            keep_gate(cell, edit.get("row", 0), edit["keep_gate"])
        elif "cut" in edit:
            cut(cell, edit["cut"], edit["side"], edit["length"])
        elif "bridge" in edit:
            bridge(cell, *edit["bridge"])
        elif "drop_label" in edit:
            drop_label(cell, edit["drop_label"])
        elif "empty" in edit:
            empty(cell)
        elif "subcell" in edit:
            subcell(library, cell, *edit["subcell"])
        elif "truncate" in edit:
            tail = edit["truncate"]
        elif "garble" in edit:
            path.write_text(edit["garble"])
            return
        elif "delete" in edit:
            path.unlink()
            return
        else:
            raise ValueError(f"unknown edit {edit}")
    library.write_gds(path)
    if tail is not None:
        data = path.read_bytes()
        path.write_bytes(data[:int(len(data) * tail)])
