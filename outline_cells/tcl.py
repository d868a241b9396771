"""Magic Tcl writer"""


def microns(value):
    return f"{value / 1000:.3f}um"


def box(rect):
    return f"box {microns(rect.x0)} {microns(rect.y0)} {microns(rect.x1)} {microns(rect.y1)}"


def script(layout, mag_path, gds_path):
    """Return the Tcl that paints the layout, labels its ports and writes .mag and .gds"""
    lines = [
        f"# {layout.name}: written by outline_cells, do not edit",
        "drc off",
        "snap internal",
        f"load {layout.name} -silent",
    ]

    # paint layer by layer, keeping the layout's order inside a layer
    order = []
    for rect in layout.rects:
        if rect.layer not in order:
            order.append(rect.layer)
    for layer in order:
        for rect in layout.rects:
            if rect.layer == layer:
                lines += [box(rect), f"paint {layer}"]

    # label the ports
    for label in layout.labels:
        lines += [
            box(label.rect),
            f"label {label.text} c {label.rect.layer}",
            f"port make {label.port}",
            "port class inout",
            f"port use {label.use}",
        ]

    lines += [
        "select top cell",
        f"save {mag_path}",
        f"gds write {gds_path}",
        "puts \"outline_cells: wrote " + layout.name + "\"",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
