"""LEF abstracts taken from the drawn GDS of each cell."""

from pathlib import Path

import klayout.db as db

from guvora import Error
from guvora.layout import LAYERS


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rectangles(region):
    """A Manhattan region as boxes, left to right, bottom to top."""
    boxes = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            box = piece.bbox()
            if db.Polygon(box).area() != piece.area():
                raise Error(f"a metal shape at {box} is not Manhattan")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.left, box.bottom, box.right, box.top))


def abstract(gds, generator):
    """SIZE, pins and obstructions of one cell, read from its GDS: Metal1 that is no pin, and all Metal2."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise Error(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
    name = generator.name
    if not layout.has_cell(name):
        raise Error(f"{gds} holds no cell {name}")
    cell = layout.cell(name)

    def region(key):
        index = layout.find_layer(*LAYERS[key])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    outline = region("prBoundary").bbox()
    if outline.empty():
        raise Error(f"{name} has no prBoundary")
    metal = region("Metal1").merged()
    labels = {}
    index = layout.find_layer(*LAYERS["Metal1.text"])
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append(shape.text.trans.disp)
    pins, used = {}, db.Region()
    for pin in generator.pins:
        if pin not in labels:
            raise Error(f"{name} has no Metal1 label {pin}")
        touched = db.Region()
        for point in labels[pin]:
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            hit = metal.interacting(probe)
            if hit.is_empty():
                raise Error(f"{name}: label {pin} at ({point.x}, {point.y}) nm lies on no Metal1")
            touched += hit
        pins[pin] = touched.merged()
        used += touched
    for pin in sorted(set(labels) - set(generator.pins)):
        raise Error(f"{name} has a Metal1 label {pin} that is not a port")
    obstruction = {"Metal1": metal - used, "Metal2": region("Metal2").merged()}
    return outline, pins, obstruction


def write(path, template, generators, gds_folder):
    site = template.site_name
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"SITE {site}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(template.site_width)} BY {um(template.height)} ;",
        f"END {site}",
        "",
    ]
    for generator in generators:
        gds = Path(gds_folder) / f"{generator.name}.gds"
        outline, pins, obstruction = abstract(gds, generator)
        if outline.left != 0 or outline.bottom != 0:
            raise Error(f"{generator.name}: prBoundary does not start at the origin")
        if outline.height() != template.height or outline.width() % template.site_width:
            raise Error(f"{generator.name}: {um(outline.width())} by {um(outline.height())} um is not a whole number of sites")
        name = generator.name
        lines += [
            f"MACRO {name}",
            f"  CLASS {generator.lef_class} ;",
            "  ORIGIN 0 0 ;",
            f"  FOREIGN {name} 0 0 ;",
            f"  SIZE {um(outline.width())} BY {um(outline.height())} ;",
            "  SYMMETRY X Y ;",
            f"  SITE {site} ;",
        ]
        for pin, region in pins.items():
            use = {"VDD": "POWER", "VSS": "GROUND"}.get(pin, "SIGNAL")
            lines += [f"  PIN {pin}", f"    DIRECTION {generator.pins[pin]} ;", f"    USE {use} ;"]
            if use != "SIGNAL":
                lines.append("    SHAPE ABUTMENT ;")
            lines += ["    PORT", "      LAYER Metal1 ;"]
            lines += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rectangles(region)]
            lines += ["    END", f"  END {pin}"]
        layers = [(layer, region) for layer, region in obstruction.items() if not region.is_empty()]
        if layers:
            lines.append("  OBS")
            for layer, region in layers:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rectangles(region)]
            lines.append("  END")
        lines += [f"END {name}", ""]
    lines.append("END LIBRARY")
    Path(path).write_text("\n".join(lines) + "\n")
