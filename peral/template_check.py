import sys
from pathlib import Path

import klayout.db as db

from peral import template as t

# SG13G2 RULES
ACTIV_WIDTH = 0.15               # Act.a
ACTIV_SPACE = 0.21               # Act.b
ACTIV_BEYOND_GATE = 0.23         # Act.c
GATE_SPACE_ACTIV = 0.07          # Gat.d
NWELL_ENCLOSE_NTAP = 0.24        # NW.e
NWELL_ENCLOSE_PMOS = 0.31        # NW.c
NWELL_SPACE_NMOS = 0.31          # NW.d
PSD_ENCLOSE_PFET = 0.30          # pSD.i
PSD_SPACE_NFET = 0.30            # pSD.j
PSD_ENCLOSE_PACTIV = 0.18        # pSD.c, which the cell's own pSD must meet at its sides
VIA1_LANDING = (0.21, 0.29)      # V1.a, V1.c, V1.c1

GDS_HEADER = b"\x00\x06\x00\x02"        # the HEADER record opening every GDSII stream
RAIL_NETS = ("VSS", "VDD")


class TemplateError(Exception):
    pass


class Sheet:
    """One cell flattened, with the template measured from its prBoundary."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.extent = cell.bbox()
        self.frame = self.region(t.LAYERS["prBoundary"]).bbox()
        self.width = self.frame.right * self.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def texts(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        return list(db.Texts(self.cell.begin_shapes_rec(index)).each())

    def units(self, value):
        count = round(value / self.dbu)
        if abs(count * self.dbu - value) > self.dbu * 1e-3:
            raise TemplateError(f"{value} um is off the {self.dbu} um database grid")
        return count

    def box(self, box):
        return db.Box(*(self.units(value) for value in box))

    def area(self, *boxes):
        region = db.Region()
        for box in boxes:
            region.insert(self.box(box))
        return region

    def rows(self, y0, y1):
        """Everything of the cell between two heights."""
        return db.Region(db.Box(self.extent.left - 1, self.units(y0),
                                self.extent.right + 1, self.units(y1)))

    def um(self, value):
        return f"{round(value * self.dbu, 4):g}"

    def where(self, shape):
        box = shape.bbox()
        return (f"at ({self.um(box.left)}, {self.um(box.bottom)}; "
                f"{self.um(box.right)}, {self.um(box.top)})")

    def point(self, point):
        return f"at ({self.um(point.x)}, {self.um(point.y)})"

    def each(self, rule, text, region):
        return [f"{rule}: {text} {self.where(polygon)}" for polygon in region.merged().each()]

    def enclosure(self, rule, text, outer, inner, distance):
        lines = self.each(rule, f"{text} not covered", inner - outer)
        pairs = outer.enclosing_check(inner, self.units(distance), metrics=db.Region.Euclidian)
        lines += [f"{rule}: {text} enclosed by less than {distance} {self.where(pair)}"
                  for pair in pairs.each()]
        return lines

    def space(self, rule, text, first, second, distance):
        lines = self.each(rule, f"{text} overlap", first & second)
        pairs = first.separation_check(second, self.units(distance), metrics=db.Region.Euclidian)
        lines += [f"{rule}: {text} closer than {distance} {self.where(pair)}"
                  for pair in pairs.each()]
        return lines


# READING

def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise TemplateError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TemplateError(f"{path}: unreadable GDS ({error})") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise TemplateError(f"{path}: no cell {cell_name}")

    sheet = Sheet(layout, cell)
    if sheet.region(t.LAYERS["prBoundary"]).is_empty():
        raise TemplateError(f"{path}: {cell_name} has no prBoundary")
    return sheet


# TEMPLATE ITEMS

def boundary(sheet):
    lines = []
    frame = sheet.frame
    site = sheet.units(t.SITE_WIDTH)
    if not sheet.region(t.LAYERS["prBoundary"]).merged().is_box():
        lines.append(f"boundary: prBoundary is not one box {sheet.where(frame)}")
    if frame.left != 0 or frame.bottom != 0:
        lines.append(f"boundary: prBoundary corner {sheet.point(frame.p1)}, not at the origin")
    if frame.height() != sheet.units(t.ROW_HEIGHT):
        lines.append(f"boundary: height {sheet.um(frame.height())}, not {t.ROW_HEIGHT}")
    if frame.width() < site or frame.width() % site:
        lines.append(f"boundary: width {sheet.um(frame.width())} is not whole {t.SITE_WIDTH} sites")
    return lines


def rails(sheet):
    lines = []
    metal = sheet.region(t.LAYERS["Metal1"])
    labels = sheet.texts(t.LAYERS["Metal1.text"])
    for net, box in t.rail_boxes(sheet.width).items():
        lines += sheet.each("rail", f"Metal1 misses the {net} rail", sheet.area(box) - metal)
        found = [label for label in labels if label.string == net]
        if not found:
            lines.append(f"rail: no {net} label")
        for label in found:
            if not sheet.box(box).contains(label.position()):
                lines.append(f"rail: {net} label off its rail {sheet.point(label.position())}")
    return lines


def strips(sheet):
    lines = []
    width = sheet.width
    activ = sheet.region(t.LAYERS["Activ"])
    psd = sheet.region(t.LAYERS["pSD"])
    cont = sheet.region(t.LAYERS["Cont"])
    metal = sheet.region(t.LAYERS["Metal1"])

    for name, box in (("ptap", t.ptap_box(width)), ("ntap", t.ntap_box(width))):
        lines += sheet.each("strip", f"Activ misses the {name} strip", sheet.area(box) - activ)
    lines += sheet.each("strip", "pSD misses the ptap margin", sheet.area(t.ptap_psd_box(width)) - psd)
    # One database unit around the strip also catches pSD that only abuts it.
    touching = psd & sheet.area(t.ntap_box(width)).sized(1)
    lines += sheet.each("strip", "pSD touches the ntap strip", touching)

    # Contacts must be the exact template boxes, not merely covered.
    drawn = {polygon.bbox() for polygon in cont.merged().each() if polygon.is_box()}
    for box in t.strip_contacts(width):
        if sheet.box(box) not in drawn:
            lines.append(f"strip: no contact {sheet.where(sheet.box(box))}")
        lines += sheet.each("strip", "Metal1 misses the contact", sheet.area(box) - metal)
    return lines


def device_activ(sheet):
    return sheet.region(t.LAYERS["Activ"]) - sheet.area(t.ptap_box(sheet.width), t.ntap_box(sheet.width))


def devices(sheet):
    nwell = sheet.region(t.LAYERS["NWell"])
    device = device_activ(sheet)
    return device.overlapping(nwell), device.not_overlapping(nwell)


def wells(sheet):
    width = sheet.width
    nwell = sheet.region(t.LAYERS["NWell"])
    pmos, nmos = devices(sheet)
    lines = sheet.each("nwell", "NWell misses the template well", sheet.area(t.nwell_box(width)) - nwell)
    lines += sheet.enclosure("NW.e", "ntap strip", nwell, sheet.area(t.ntap_box(width)), NWELL_ENCLOSE_NTAP)
    lines += sheet.enclosure("NW.c", "PMOS Activ", nwell, pmos, NWELL_ENCLOSE_PMOS)
    lines += sheet.space("NW.d", "NMOS Activ and NWell", nmos, nwell, NWELL_SPACE_NMOS)
    return lines


def implants(sheet):
    nwell = sheet.region(t.LAYERS["NWell"])
    psd = sheet.region(t.LAYERS["pSD"])
    gates = sheet.region(t.LAYERS["GatPoly"]) & sheet.region(t.LAYERS["Activ"])
    lines = sheet.enclosure("pSD.i", "PFET gate", psd, gates & nwell, PSD_ENCLOSE_PFET)
    lines += sheet.space("pSD.j", "NFET gate and pSD", gates - nwell, psd, PSD_SPACE_NFET)
    pmos, _ = devices(sheet)
    lines += sheet.enclosure("pSD.c", "PMOS Activ", psd, pmos, PSD_ENCLOSE_PACTIV)
    return lines


def bands(sheet):
    pmos, nmos = devices(sheet)
    lines = sheet.each("band", f"NMOS Activ outside y {t.NMOS_BAND}", nmos - sheet.rows(*t.NMOS_BAND))
    lines += sheet.each("band", f"PMOS Activ outside y {t.PMOS_BAND}", pmos - sheet.rows(*t.PMOS_BAND))
    return lines


def jogs(sheet):
    device = device_activ(sheet)
    activ = sheet.region(t.LAYERS["Activ"])
    poly = sheet.region(t.LAYERS["GatPoly"])
    euclidian = db.Region.Euclidian

    narrow = device.width_check(sheet.units(ACTIV_WIDTH), metrics=euclidian)
    lines = [f"Act.a: device Activ narrower than {ACTIV_WIDTH} {sheet.where(pair)}" for pair in narrow.each()]
    crowded = device.space_check(sheet.units(ACTIV_SPACE), metrics=euclidian)
    lines += [f"Act.b: device Activ space or notch under {ACTIV_SPACE} {sheet.where(pair)}" for pair in crowded.each()]
    # Poly that crosses Activ meets its edges head on, which the separation check does not count.
    near = poly.separation_check(activ, sheet.units(GATE_SPACE_ACTIV), metrics=euclidian)
    lines += [f"Gat.d: GatPoly closer than {GATE_SPACE_ACTIV} to Activ {sheet.where(pair)}" for pair in near.each()]
    short = device.enclosing_check(poly, sheet.units(ACTIV_BEYOND_GATE), metrics=db.Region.Projection)
    lines += [f"Act.c: Activ beyond a gate under {ACTIV_BEYOND_GATE} {sheet.where(pair)}" for pair in short.each()]
    lines += [f"Gat.f: gate is not a rectangle {sheet.where(gate)}"
              for gate in (poly & activ).merged().each() if not gate.is_box()]
    return lines


def sides(sheet):
    lines = []
    width = sheet.width
    frame = sheet.frame
    extent = sheet.extent
    crossing = {
        "Activ": sheet.area(t.ptap_box(width), t.ntap_box(width)),
        "Metal1": sheet.area(*t.rail_boxes(width).values()),
    }
    for layer, distance in t.KEEP_OUT.items():
        shapes = sheet.region(t.LAYERS[layer]) - crossing.get(layer, db.Region())
        keep = sheet.units(distance)
        for side, zone in (
                ("left", db.Box(extent.left - 1, extent.bottom, frame.left + keep, extent.top)),
                ("right", db.Box(frame.right - keep, extent.bottom, extent.right + 1, extent.top))):
            lines += sheet.each("keep-out", f"{layer} within {distance} of the {side} edge",
                                shapes & db.Region(zone))
    return lines


def pins(sheet):
    lines = []
    pieces = list(sheet.region(t.LAYERS["Metal1"]).merged().each())
    half_x, half_y = (sheet.units(side / 2) for side in VIA1_LANDING)
    landings = []
    for x, y in t.access_points(sheet.width):
        centre = db.Point(sheet.units(x), sheet.units(y))
        for dx, dy in ((half_x, half_y), (half_y, half_x)):
            landings.append(db.Region(db.Box(centre.x - dx, centre.y - dy, centre.x + dx, centre.y + dy)))

    for label in sheet.texts(t.LAYERS["Metal1.text"]):
        if label.string in RAIL_NETS:
            continue
        under = [piece for piece in pieces if piece.inside(label.position())]
        if not under:
            lines.append(f"pin: {label.string} label not on Metal1 {sheet.point(label.position())}")
            continue
        piece = db.Region(under[0])
        if not any((landing - piece).is_empty() for landing in landings):
            lines.append(f"pin: no Via1 landing on {label.string} {sheet.where(under[0])}")
    return lines


def routing(sheet):
    lines = []
    for name, layer in t.ROUTING_LAYERS.items():
        lines += sheet.each("routing", f"{name} shape", sheet.region(layer))
    return lines


ITEMS = (boundary, rails, strips, wells, implants, bands, jogs, sides, pins, routing)


def check(path, cell_name):
    sheet = load(path, cell_name)
    lines = []
    for item in ITEMS:
        lines += item(sheet)
    return list(dict.fromkeys(lines))


# COMMAND LINE

def main(arguments):
    if not arguments:
        print("usage: python -m peral.template_check FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    failed = False
    for argument in arguments:
        path = Path(argument)
        try:
            lines = check(path, path.stem)
        except TemplateError as error:
            print(f"{path.stem}: cannot check: {error}")
            failed = True
            continue
        for line in lines:
            print(f"{path.stem}: {line}")
        if lines:
            failed = True
        else:
            print(f"{path.stem}: clean")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
