from pathlib import Path


import klayout.db as db

from peral import template as t


class LefError(Exception):
    pass


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def read_metal(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{path}: no cell {cell_name}")
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*t.LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(cell.begin_shapes_rec(index))

    boundary = region("prBoundary").bbox()
    if boundary.empty():
        raise LefError(f"{path}: {cell_name} has no prBoundary")
    labels = []
    text_layer = layout.find_layer(*t.LAYERS["Metal1.text"])
    if text_layer is not None:
        for shape in cell.shapes(text_layer).each():
            if shape.is_text():
                labels.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    return region("Metal1").merged(), labels, boundary, dbu


def rects(polygon, dbu):
    pieces = db.Region(polygon).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    boxes = sorted((p.bbox().bottom, p.bbox().left, p.bbox().top, p.bbox().right) for p in pieces.each())
    return [(left * dbu, bottom * dbu, right * dbu, top * dbu) for bottom, left, top, right in boxes]


def macro(cell, gds):
    metal, labels, boundary, dbu = read_metal(gds, cell.name)
    pins = {}
    obstructions = []
    for polygon in metal.each():
        names = {name for name, point in labels if polygon.inside(point)}
        if len(names) > 1:
            raise LefError(f"{cell.name}: labels {sorted(names)} short on one Metal1 shape")
        if names:
            pins.setdefault(names.pop(), []).append(polygon)
        else:
            obstructions.append(polygon)
    missing = [pin for pin in cell.pins if pin not in pins]
    if missing:
        raise LefError(f"{cell.name}: no labelled Metal1 for {' '.join(missing)}")
    extra = sorted(set(pins) - set(cell.pins))
    if extra:
        raise LefError(f"{cell.name}: labels {' '.join(extra)} are not pins of the schematic")

    width = boundary.width() * dbu
    height = boundary.height() * dbu
    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE SPACER ;" if cell.spacer else "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {t.SITE} ;",
    ]
    for pin in cell.pins:
        lines += [f"  PIN {pin}", f"    DIRECTION {cell.direction(pin)} ;", f"    USE {cell.use(pin)} ;"]
        if pin in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for polygon in pins[pin]:
            for x0, y0, x1, y1 in rects(polygon, dbu):
                lines.append(f"        RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;")
        lines += ["    END", f"  END {pin}"]
    if obstructions:
        lines += ["  OBS", "    LAYER Metal1 ;"]
        for polygon in obstructions:
            for x0, y0, x1, y1 in rects(polygon, dbu):
                lines.append(f"      RECT {um(x0)} {um(y0)} {um(x1)} {um(y1)} ;")
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return lines


HEADER = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;']


def site_lef():
    return "\n".join([
        "# PeralSite, written by peral.lef from peral/template.py",
        *HEADER,
        f"SITE {t.SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(t.SITE_WIDTH)} BY {um(t.ROW_HEIGHT)} ;",
        f"END {t.SITE}",
        "END LIBRARY",
    ]) + "\n"


def cell_lef(cell, gds):
    return "\n".join([f"# {cell.name}, written by peral.lef from build/gds/{cell.name}.gds",
                      *HEADER, *macro(cell, gds), "END LIBRARY"]) + "\n"


def write(cell, gds_folder, folder):
    path = Path(folder) / f"{cell.name}.lef"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cell_lef(cell, Path(gds_folder) / f"{cell.name}.gds"))
    return path
