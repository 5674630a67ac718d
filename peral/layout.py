from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from peral import template as t


# SG13G2 RULES USED BY THE BUILDER
ACTIV_ENCLOSE_CONT = 0.07        # Cnt.c
CONT_TO_GATE = 0.11              # Cnt.f
CONT_SPACE = 0.18                # Cnt.b
ACTIV_SPACE = 0.21               # Act.b
POLY_ENDCAP = 0.18               # Gat.c
POLY_ENCLOSE_CONT = 0.07         # Cnt.d
METAL1_ENDCAP = 0.05             # M1.c1
METAL1_SPACE = 0.18              # M1.b

GATE_TRACK = 5
OUTPUT_TRACK = 6

# ihp-gdsfactory layer names for the template's layers
GF_LAYERS = {
    "Activ": "Activdrawing",
    "GatPoly": "GatPolydrawing",
    "Cont": "Contdrawing",
    "Metal1": "Metal1drawing",
    "Metal1.pin": "Metal1pin",
    "Metal1.text": "Metal1text",
    "pSD": "pSDdrawing",
    "NWell": "NWelldrawing",
    "prBoundary": "prBoundaryboundary",
}


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / t.GRID) * t.GRID, 3)


@dataclass
class Placed:
    """A device with its terminals ordered left to right."""
    name: str
    left: str
    right: str
    gate: str
    width: float
    length: float


@dataclass
class Drawing:
    width: float
    boxes: dict
    nets: dict
    labels: list


def orient(cell):
    """Order each device's diffusion terminals so that neighbours share a net where they can."""
    rows = {"nmos": [], "pmos": []}
    for column in cell.columns:
        for row, name in (("nmos", column.nmos), ("pmos", column.pmos)):
            rows[row].append(cell.device(name) if name else None)

    placed = {"nmos": [], "pmos": []}
    for row, devices in rows.items():
        for index, device in enumerate(devices):
            if device is None:
                placed[row].append(None)
                continue
            terminals = {device.drain, device.source}
            previous = placed[row][index - 1] if index else None
            following = devices[index + 1] if index + 1 < len(devices) else None
            if previous and previous.right in terminals:
                left = previous.right
            elif following and terminals & {following.drain, following.source}:
                shared = terminals & {following.drain, following.source}
                left = (terminals - shared).pop() if terminals - shared else device.source
            else:
                left = device.source
            right = (terminals - {left}).pop() if len(terminals) == 2 else left
            placed[row].append(Placed(device.name, left, right, device.gate,
                                      device.width, device.length))
    return placed


def column_positions(cell, placed):
    """x of every contact column and gate, with a break wherever a row cannot share."""
    contacts = []                # (x, {row: net})
    gates = []
    x = 0.0
    for index in range(len(cell.columns)):
        devices = {row: placed[row][index] for row in placed}
        length = max(d.length for d in devices.values() if d)
        left = {row: d.left for row, d in devices.items() if d}
        if contacts:
            shared = all(contacts[-1][1].get(row) in (None, net) for row, net in left.items())
            if shared:
                contacts[-1][1].update(left)
            else:
                x += 2 * (t.CONTACT / 2 + ACTIV_ENCLOSE_CONT) + ACTIV_SPACE
                contacts.append((x, dict(left)))
        else:
            contacts.append((x, dict(left)))
        x += t.CONTACT / 2 + CONT_TO_GATE + length / 2
        gates.append((x, index, length))
        x += length / 2 + CONT_TO_GATE + t.CONTACT / 2
        contacts.append((x, {row: d.right for row, d in devices.items() if d}))
    return contacts, gates


def contact_stack(y0, y1):
    """Contacts centred in a diffusion span from y0 to y1."""
    room = y1 - y0 - 2 * ACTIV_ENCLOSE_CONT
    if room < t.CONTACT - 1e-9:
        raise LayoutError(f"diffusion {y1 - y0:.3f} um is too narrow for a contact")
    count = int((room + CONT_SPACE + 1e-9) / (t.CONTACT + CONT_SPACE))
    pitch = t.CONTACT + CONT_SPACE
    first = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [snap(first + i * pitch) for i in range(count)]


def build_drawing(cell):
    boxes = defaultdict(list)
    nets = defaultdict(list)    # Metal1 boxes by net
    labels = []

    def metal(net, box):
        box = tuple(snap(v) for v in box)
        boxes["Metal1"].append(box)
        nets[net].append(box)

    if not cell.devices:
        width = t.SITE_WIDTH
        origin = 0.0
        contacts, gates, placed = [], [], {}
    else:
        placed = orient(cell)
        contacts, gates = column_positions(cell, placed)
        span = contacts[-1][0] - contacts[0][0] + 2 * (t.CONTACT / 2 + ACTIV_ENCLOSE_CONT)
        width = t.sites_for(span + 2 * t.KEEP_OUT["Activ"]) * t.SITE_WIDTH
        origin = snap((width - span) / 2 + t.CONTACT / 2 + ACTIV_ENCLOSE_CONT)

    # TEMPLATE
    boxes["prBoundary"].append((0.0, 0.0, width, t.ROW_HEIGHT))
    boxes["NWell"].append(t.nwell_box(width))
    boxes["Activ"] += [t.ptap_box(width), t.ntap_box(width)]
    boxes["pSD"].append(t.ptap_psd_box(width))
    boxes["Cont"] += t.strip_contacts(width)
    for net, box in t.rail_boxes(width).items():
        metal(net, box)
        labels.append((net, (width / 2, (box[1] + box[3]) / 2)))
    if not cell.devices:
        return Drawing(width, boxes, nets, labels)
    boxes["pSD"].append(t.pmos_psd_box(width))

    # DEVICE DIFFUSION
    def band(row, device_width):
        if row == "nmos":
            y0 = t.NMOS_BAND[0]
            y1 = y0 + device_width
            limit = t.NMOS_BAND[1]
        else:
            y1 = t.PMOS_BAND[1]
            y0 = y1 - device_width
            limit = t.PMOS_BAND[0]
        if (row == "nmos" and y1 > limit + 1e-9) or (row == "pmos" and y0 < limit - 1e-9):
            raise LayoutError(f"{cell.name}: a {device_width} um {row} device does not fit its band")
        return snap(y0), snap(y1)

    contact_x = [snap(origin + x) for x, _ in contacts]
    edge = t.CONTACT / 2 + ACTIV_ENCLOSE_CONT
    widths = defaultdict(list)     # (row, contact index) -> widths of the devices beside it
    for gate_x, column, length in gates:
        left = max(i for i, (x, _) in enumerate(contacts) if x < gate_x)
        for row in placed:
            device = placed[row][column]
            if device is None:
                continue
            y0, y1 = band(row, device.width)
            boxes["Activ"].append((snap(contact_x[left] - edge), y0,
                                   snap(contact_x[left + 1] + edge), y1))
            widths[(row, left)].append((y0, y1))
            widths[(row, left + 1)].append((y0, y1))

    # DIFFUSION CONTACTS AND RAIL STRAPS
    half = t.CONTACT / 2
    reach = {}                      # (row, contact index) -> (bottom, top) of the contact stack
    for position, (_, row_nets) in enumerate(contacts):
        x = contact_x[position]
        for row, net in row_nets.items():
            spans = widths[(row, position)]
            y0 = max(s[0] for s in spans)
            y1 = min(s[1] for s in spans)
            stack = contact_stack(y0, y1)
            for y in stack:
                boxes["Cont"].append((snap(x - half), snap(y - half), snap(x + half), snap(y + half)))
            bottom = stack[0] - half - METAL1_ENDCAP
            top = stack[-1] + half + METAL1_ENDCAP
            reach[(row, position)] = (bottom, top)
            if row == "nmos" and net == "VSS":
                metal(net, (x - half, 0.0, x + half, top))
            elif row == "pmos" and net == "VDD":
                metal(net, (x - half, bottom, x + half, t.ROW_HEIGHT))

    # NETS CROSSING BETWEEN THE BANDS
    crossing = []
    for position, (_, row_nets) in enumerate(contacts):
        net = row_nets.get("nmos")
        if net and net == row_nets.get("pmos") and net not in ("VDD", "VSS"):
            x = contact_x[position]
            metal(net, (x - half, reach[("nmos", position)][0], x + half, reach[("pmos", position)][1]))
            crossing.append((net, x))
    wired = {"VDD", "VSS"} | {net for net, _ in crossing}
    uses = defaultdict(int)
    for _, row_nets in contacts:
        for net in row_nets.values():
            uses[net] += 1
    for net, count in uses.items():
        if net not in wired and (net in cell.pins or count > 1):
            raise LayoutError(f"{cell.name}: net {net} needs wiring that the builder does not draw yet")

    # GATES AND INPUT PADS
    gate_y = t.track_y(GATE_TRACK)
    tab_half = half + POLY_ENCLOSE_CONT
    pad_bottom = gate_y - t.PAD_HALF_Y
    pad_top = gate_y + t.PAD_HALF_Y
    for (row, position), (bottom, top) in reach.items():
        if row == "nmos" and top + METAL1_SPACE > pad_bottom + 1e-9:
            raise LayoutError(f"{cell.name}: NMOS contacts reach too close to the gate pads")
        if row == "pmos" and bottom - METAL1_SPACE < pad_top - 1e-9:
            raise LayoutError(f"{cell.name}: PMOS contacts reach too close to the gate pads")
    for gate_x, column, length in gates:
        devices = [placed[row][column] for row in placed if placed[row][column]]
        if len({d.gate for d in devices}) != 1:
            raise LayoutError(f"{cell.name}: column {column} pairs different gates, which needs a poly cut")
        net = devices[0].gate
        x = snap(origin + gate_x)
        low = min(band(row, placed[row][column].width)[0] for row in placed if placed[row][column])
        high = max(band(row, placed[row][column].width)[1] for row in placed if placed[row][column])
        boxes["GatPoly"].append((snap(x - length / 2), snap(low - POLY_ENDCAP),
                                 snap(x + length / 2), snap(high + POLY_ENDCAP)))
        pad_x = input_access(width, x, [cx for _, cx in crossing])
        boxes["GatPoly"].append((snap(min(pad_x - tab_half, x - length / 2)), snap(gate_y - tab_half),
                                 snap(max(pad_x + tab_half, x + length / 2)), snap(gate_y + tab_half)))
        boxes["Cont"].append((snap(pad_x - half), snap(gate_y - half), snap(pad_x + half), snap(gate_y + half)))
        metal(net, (pad_x - t.PAD_HALF_X, pad_bottom, pad_x + t.PAD_HALF_X, pad_top))
        labels.append((net, (pad_x, gate_y)))

    # OUTPUT PADS
    output_y = t.track_y(OUTPUT_TRACK)
    for net, x in crossing:
        if net not in cell.outputs:
            continue
        pad_x = min((t.access_x(site) for site in range(int(round(width / t.SITE_WIDTH)))),
                    key=lambda ax: abs(ax - x))
        metal(net, (min(x - half, pad_x - t.PAD_HALF_X), output_y - t.PAD_HALF_Y,
                    max(x + half, pad_x + t.PAD_HALF_X), output_y + t.PAD_HALF_Y))
        labels.append((net, (pad_x, output_y)))

    return Drawing(width, boxes, nets, labels)


def input_access(width, gate_x, straps):
    """The access point nearest a gate whose pad keeps clear of every strap crossing the gap."""
    clearance = t.PAD_HALF_X + METAL1_SPACE + t.CONTACT / 2
    sites = int(round(width / t.SITE_WIDTH))
    candidates = [t.access_x(site) for site in range(sites)
                  if all(abs(t.access_x(site) - x) >= clearance - 1e-9 for x in straps)]
    if not candidates:
        raise LayoutError(f"no access point for the gate at x = {gate_x}")
    return min(candidates, key=lambda ax: (abs(ax - gate_x), ax))


def component(cell):
    # gdsfactory is imported here, because it takes seconds and the geometry does not need it
    import gdsfactory as gf
    from ihp import LAYER, PDK

    PDK.activate()
    drawing = build_drawing(cell)
    layers = {name: getattr(LAYER, key) for name, key in GF_LAYERS.items()}
    part = gf.Component(cell.name)
    for layer, shapes in drawing.boxes.items():
        for x0, y0, x1, y1 in shapes:
            part.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layers[layer])
    for net, (x, y) in drawing.labels:
        for x0, y0, x1, y1 in drawing.nets[net]:
            part.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layers["Metal1.pin"])
        part.add_label(net, position=(x, y), layer=layers["Metal1.text"])
    return part


def write(cell, folder):
    path = Path(folder) / f"{cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    part = component(cell)
    try:
        part.write_gds(path, with_metadata=False)
    finally:
        # a second build of the same cell in one process would clash on its name
        part.delete()
    return path
