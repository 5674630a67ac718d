import itertools
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from peral import template as t
from peral.cells import network
from peral.route import Board, RouteError, grow, overlaps

# SG13G2 RULES USED BY THE BUILDER
ACTIV_WIDTH = 0.15               # Act.a
ACTIV_ENCLOSE_CONT = 0.07        # Cnt.c
CONT_SPACE = 0.18                # Cnt.b
CONT_TO_GATE = 0.11              # Cnt.f
ACTIV_BEYOND_GATE = 0.23         # Act.c
ACTIV_SPACE = 0.21               # Act.b
POLY_ENDCAP = 0.18               # Gat.c
POLY_SPACE = 0.18                # Gat.b
POLY_ENCLOSE_CONT = 0.07         # Cnt.d
GATE_CONT_TO_ACTIV = 0.14        # Cnt.e
GATE_TO_JOG = 0.07               # Gat.d
METAL1_ENDCAP = 0.05             # M1.c1
METAL1_SPACE = 0.18              # M1.b

POLY_WIDTH = 0.13                # Gat.a
PSD_ENCLOSE_ACTIV = 0.18         # pSD.c, and a cell's pSD stops at its sides

CONT_HALF = t.CONTACT / 2
DIFFUSION_END = CONT_HALF + ACTIV_ENCLOSE_CONT       # contact centre to the end of its Activ
CONTACTED_WIDTH = 2 * DIFFUSION_END                   # narrowest diffusion that holds a contact
TAB = CONT_HALF + POLY_ENCLOSE_CONT                   # half a gate contact's poly pad
RAILS = ("VDD", "VSS")
TRACK_PITCH = 0.40               # a pad, M1.b and half a wire
TRACK_SEARCH = 20000             # track plans tried before a cell of stages fails
SPREADS = (0.0, 0.1, 0.2)        # extra room between columns, tried in turn
ORDERS = 24                      # net orders tried for each spread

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
class Node:
    x: float
    nets: dict                                   # row -> net
    contact: dict = field(default_factory=dict)  # row -> contact box
    ends: set = field(default_factory=set)       # rows whose diffusion ends here
    gap_before: bool = False                     # a diffusion break lies to the left
    bridged: set = field(default_factory=set)    # rows that run on from the left node with no device


@dataclass
class Gate:
    """One column: the poly line or lines between two nodes."""
    x: float
    nets: dict                                   # row -> gate net of the device in that row
    widths: dict                                 # row -> device width
    lengths: dict                                # row -> device length
    left: int
    right: int

    @property
    def length(self):
        return max(self.lengths.values())

    def pieces(self):
        """Poly pieces as (rows, net): one line, or one for each row where the column pairs two gates."""
        if len(set(self.nets.values())) == 1:
            return [(tuple(self.nets), next(iter(self.nets.values())))]
        return [((row,), net) for row, net in self.nets.items()]

    def label(self):
        return "/".join(dict.fromkeys(self.nets[row] for row in ("nmos", "pmos") if row in self.nets))


@dataclass
class Drawing:
    width: float
    boxes: dict
    nets: dict
    labels: list
    report: dict = field(default_factory=dict)


# COLUMNS

def strip(cell):
    """Nodes and gates along the strip, from the placed columns."""
    placed = network(cell)
    nodes = []
    gates = []
    for index, column in enumerate(placed.columns):
        rows = {row: device for row, device in (("nmos", column.nmos), ("pmos", column.pmos)) if device}
        if not rows:
            raise LayoutError(f"{cell.name}: column {index} holds no device")
        devices = {row: network_device(cell, device[0]) for row, device in rows.items()}
        left = {row: device[1] for row, device in rows.items()}
        if index in placed.breaks:
            if nodes and all(nodes[-1].nets.get(row) == net for row, net in left.items()):
                raise LayoutError(f"{cell.name}: a break is placed before column {index}, where diffusion is shared")
            nodes[-1].ends |= set(nodes[-1].nets)
            nodes.append(Node(0.0, dict(left), ends=set(left), gap_before=True))
        elif not nodes:
            nodes.append(Node(0.0, dict(left), ends=set(left)))
        else:
            for row, net in left.items():
                if row not in nodes[-1].nets:
                    # this row's diffusion starts here, beside the other row's
                    nodes[-1].nets[row] = net
                    nodes[-1].ends.add(row)
                elif nodes[-1].nets[row] != net:
                    raise LayoutError(f"{cell.name}: column {index} does not continue the diffusion "
                                      f"and no break is placed")
        right = {row: device[2] for row, device in rows.items()}
        bridged = {row for row in nodes[-1].nets if row not in rows}
        for row in bridged:
            right[row] = nodes[-1].nets[row]
        gates.append(Gate(0.0, {row: device.gate for row, device in devices.items()},
                          {row: device.width for row, device in devices.items()},
                          {row: device.length for row, device in devices.items()},
                          len(nodes) - 1, len(nodes)))
        nodes.append(Node(0.0, right, bridged=bridged))
    if not nodes:
        raise LayoutError(f"{cell.name}: no columns to draw")
    nodes[-1].ends |= set(nodes[-1].nets)
    drawn = [device[0] for column in placed.columns for device in (column.nmos, column.pmos) if device]
    for device in placed.devices:
        if drawn.count(device.name) != 1:
            raise LayoutError(f"{cell.name}: device {device.name} is placed {drawn.count(device.name)} times")
    return nodes, gates


def network_device(cell, name):
    for device in network(cell).devices:
        if device.name == name:
            return device
    raise LayoutError(f"{cell.name}: the placement names {name}, which is no device of the cell")


def contacted(cell, nodes, gates):
    """Rows and nodes that need a diffusion contact: nets that connect anywhere else."""
    uses = defaultdict(int)
    for node in nodes:
        for row, net in node.nets.items():
            if row not in node.bridged:
                uses[net] += 1
    for gate in gates:
        for _, net in gate.pieces():
            uses[net] += 1
    needed = set()
    for index, node in enumerate(nodes):
        for row, net in node.nets.items():
            if row in node.bridged:
                continue
            if row in node.ends or net in RAILS or net in cell.pins or uses[net] > 1:
                needed.add((index, row))
    return needed


def tracked(cell):
    """Cells of several stages are wired along Metal1 tracks, and the rest by the maze router."""
    return bool(cell.stages) and not cell.maze


def links(cell, nodes, needed):
    """Nodes whose NMOS and PMOS contacts are joined by a poly line across the gap.

    In a cell of several stages a Metal1 wire from row to row would wall off the nets on
    either side of it, so such nodes cross the gap in poly and leave the Metal1 free."""
    if not tracked(cell):
        return set()
    return {index for index, node in enumerate(nodes)
            if (index, "nmos") in needed and (index, "pmos") in needed
            and node.nets["nmos"] == node.nets["pmos"] and node.nets["nmos"] not in RAILS}


def diffusion_widths(nodes, gates):
    """Widths of the diffusion that meets at each node, by (node, row)."""
    widths = defaultdict(set)
    for gate in gates:
        for row, width in gate.widths.items():
            widths[(gate.left, row)].add(width)
            widths[(gate.right, row)].add(width)
        for row in nodes[gate.right].bridged:
            widths[(gate.right, row)].add(min(widths[(gate.left, row)]))
    return widths


def narrow_edge(widths, width, contacted):
    """Least distance from a node to the poly edge of a device whose diffusion steps there, or 0.0."""
    narrowest = min(widths)
    beyond = max(narrowest, CONTACTED_WIDTH) if contacted else narrowest
    if width > beyond + 1e-9:
        # this device's Activ steps down at the node, so its gate keeps Act.c to the step
        return ACTIV_BEYOND_GATE
    if contacted and width < CONTACTED_WIDTH - 1e-9:
        return DIFFUSION_END + GATE_TO_JOG
    if width < max(widths) - 1e-9:
        return GATE_TO_JOG
    return 0.0


def space_columns(nodes, gates, needed, linked, spread):
    widths = diffusion_widths(nodes, gates)

    def clearance(index, gate):
        half = gate.length / 2
        if index in linked:
            # a link's contact may stand level with the next gate's
            return max(TAB + POLY_SPACE + half, 2 * TAB + POLY_SPACE)
        contacted = {row for node, row in needed if node == index}
        edge = max((narrow_edge(widths[(index, row)], width, row in contacted)
                    for row, width in gate.widths.items()), default=0.0)
        if contacted:
            return max(CONT_HALF + CONT_TO_GATE + half, edge + half)
        return max((TAB + POLY_SPACE + half) / 2, edge + half)

    x = 0.0
    for gate in gates:
        left, right = nodes[gate.left], nodes[gate.right]
        if left.gap_before:
            x = nodes[gate.left - 1].x + 2 * DIFFUSION_END + ACTIV_SPACE + spread
            if gate.left - 1 in linked or gate.left in linked:
                x = max(x, nodes[gate.left - 1].x + 2 * TAB + POLY_SPACE + spread)
        left.x = x
        gate.x = left.x + clearance(gate.left, gate) + spread / 2
        x = gate.x + clearance(gate.right, gate) + spread / 2
        right.x = x


# DRAWING

def tap_drawing():
    width = t.SITE_WIDTH
    boxes, nets, labels = template_shapes(width)
    boxes["Metal1"] = [box for shapes in nets.values() for box in shapes]
    return Drawing(width, boxes, nets, labels, {"sites": 1})


def template_shapes(width):
    boxes = defaultdict(list)
    nets = defaultdict(list)
    labels = []
    boxes["prBoundary"].append((0.0, 0.0, width, t.ROW_HEIGHT))
    boxes["NWell"].append(t.nwell_box(width))
    boxes["Activ"] += [t.ptap_box(width), t.ntap_box(width)]
    boxes["pSD"].append(t.ptap_psd_box(width))
    boxes["Cont"] += t.strip_contacts(width)
    for net, box in t.rail_boxes(width).items():
        nets[net].append(box)
        labels.append((net, (width / 2, (box[1] + box[3]) / 2)))
    return boxes, nets, labels


def build_drawing(cell):
    if not network(cell).devices:
        return tap_drawing()
    failures = []
    for spread in SPREADS:
        try:
            return draw(cell, spread)
        except RouteError as error:
            failures.append(f"spread {spread}: {error}")
    raise LayoutError(f"{cell.name}: no routing found ({'; '.join(failures)})")


def draw(cell, spread):
    nodes, gates = strip(cell)
    needed = contacted(cell, nodes, gates)
    linked = links(cell, nodes, needed)
    space_columns(nodes, gates, needed, linked, spread)

    span = nodes[-1].x - nodes[0].x + 2 * DIFFUSION_END
    sites = t.sites_for(span + 2 * max(t.KEEP_OUT["Activ"], PSD_ENCLOSE_ACTIV))
    width = sites * t.SITE_WIDTH
    shift = snap((width - span) / 2 + DIFFUSION_END)
    for node in nodes:
        node.x = snap(node.x + shift)
    for gate in gates:
        gate.x = snap(gate.x + shift)

    boxes, _, labels = template_shapes(width)
    boxes["pSD"].append(t.pmos_psd_box(width))

    # DIFFUSION
    activ = []
    spans = defaultdict(list)
    for gate in gates:
        left_node, right_node = nodes[gate.left], nodes[gate.right]
        rows = {row: band(cell, row, width) for row, width in gate.widths.items()}
        for row in right_node.bridged:
            # the row runs on under no gate, as narrow as the diffusion it continues
            rows[row] = (max(low for low, _ in spans[(gate.left, row)]),
                         min(high for _, high in spans[(gate.left, row)]))
        for row, (y0, y1) in rows.items():
            left = left_node.x - (DIFFUSION_END if row in left_node.ends else 0.0)
            right = right_node.x + (DIFFUSION_END if row in right_node.ends else 0.0)
            activ.append((row, (snap(left), y0, snap(right), y1)))
            spans[(gate.left, row)].append((y0, y1))
            spans[(gate.right, row)].append((y0, y1))

    # CONTACT PADS
    # Beside a device narrower than a contact, the diffusion widens from the band edge over the contact region only.
    reach = {}
    for index, row in sorted(needed):
        y0 = max(low for low, _ in spans[(index, row)])
        y1 = min(high for _, high in spans[(index, row)])
        if y1 - y0 < CONTACTED_WIDTH - 1e-9:
            y0, y1 = band(cell, row, CONTACTED_WIDTH)
            x = nodes[index].x
            activ.append((row, (snap(x - DIFFUSION_END), y0, snap(x + DIFFUSION_END), y1)))
        reach[(index, row)] = (y0, y1)

    boxes["Activ"] += [box for _, box in activ]
    gap = (max((box[3] for row, box in activ if row == "nmos"), default=t.NMOS_BAND[0]),
           min((box[1] for row, box in activ if row == "pmos"), default=t.PMOS_BAND[1]))

    # DIFFUSION CONTACTS
    for index, row in sorted(needed):
        node = nodes[index]
        net = node.nets[row]
        y0, y1 = reach[(index, row)]
        toward_rail = (row == "nmos") == (net in RAILS)
        y = y0 + DIFFUSION_END if toward_rail else y1 - DIFFUSION_END
        node.contact[row] = (node.x - CONT_HALF, snap(y - CONT_HALF), node.x + CONT_HALF, snap(y + CONT_HALF))
        boxes["Cont"].append(node.contact[row])

    # METAL1
    board = Board((t.KEEP_OUT["Metal1"], -t.RAIL_WIDTH / 2,
                   width - t.KEEP_OUT["Metal1"], t.ROW_HEIGHT + t.RAIL_WIDTH / 2), wide=RAILS)
    for net, box in t.rail_boxes(width).items():
        board.add(net, box)
    terminals = defaultdict(list)
    for node in nodes:
        for row, box in node.contact.items():
            net = node.nets[row]
            pad = (box[0], box[1] - METAL1_ENDCAP, box[2], box[3] + METAL1_ENDCAP)
            board.add(net, pad)
            if net == "VSS" and row == "nmos":
                board.add(net, (pad[0], 0.0, pad[2], pad[3]))
            elif net == "VDD" and row == "pmos":
                board.add(net, (pad[0], pad[1], pad[2], t.ROW_HEIGHT))
            elif net in RAILS:
                raise LayoutError(f"{cell.name}: {net} reaches the {row} row, away from its rail")
            else:
                terminals[net].append([pad])

    # POLY LINKS
    # The track wiring reaches a linked node through its poly, so its contacts leave the terminals.
    link_poly = []
    for index in sorted(linked):
        node = nodes[index]
        net = node.nets["nmos"]
        for row in ("nmos", "pmos"):
            y = snap(gap[0] + GATE_CONT_TO_ACTIV + CONT_HALF if row == "nmos" else
                     gap[1] - GATE_CONT_TO_ACTIV - CONT_HALF)
            boxes["Cont"].append((node.x - CONT_HALF, snap(y - CONT_HALF), node.x + CONT_HALF, snap(y + CONT_HALF)))
            link_poly.append((snap(node.x - TAB), snap(y - TAB), snap(node.x + TAB), snap(y + TAB)))
            diffusion = (node.contact[row][0], node.contact[row][1] - METAL1_ENDCAP,
                         node.contact[row][2], node.contact[row][3] + METAL1_ENDCAP)
            terminals[net].remove([diffusion])
            stub = (node.x - CONT_HALF, min(diffusion[1], snap(y - CONT_HALF - METAL1_ENDCAP)),
                    node.x + CONT_HALF, max(diffusion[3], snap(y + CONT_HALF + METAL1_ENDCAP)))
            board.add(net, stub)
        link_poly.append((snap(node.x - POLY_WIDTH / 2), link_poly[-2][1],
                          snap(node.x + POLY_WIDTH / 2), link_poly[-1][3]))
    boxes["GatPoly"] += link_poly

    cut = 2 * (GATE_CONT_TO_ACTIV + CONT_HALF + TAB) + POLY_SPACE
    for index, gate in enumerate(gates):
        if len(gate.pieces()) > 1 and gap[1] - gap[0] < cut - 1e-9:
            raise LayoutError(f"{cell.name}: column {index} pairs gates {gate.label()}, and no poly cut fits in the "
                              f"{gap[1] - gap[0]:.2f} um between the bands ({cut:.2f} um needed)")
    poly = poly_pieces(cell, gates, activ, gap)
    if tracked(cell):
        wired = sorted(net for net, groups in terminals.items() if groups)
        if wired:
            raise LayoutError(f"{cell.name}: {', '.join(wired)} joins diffusion in one row only, "
                              f"which the track wiring of a cell of stages does not draw yet")
        vertical = [(piece.net, piece.gate.x, piece) for piece in poly]
        vertical += [(nodes[index].nets["nmos"], nodes[index].x, None) for index in sorted(linked)]
        board, tabs, pins = wire_tracks(cell, board, vertical, gap, width)
    else:
        board, tabs, pins = route(cell, board, terminals, poly, gap, width)
    for piece in poly:
        boxes["GatPoly"] += piece.boxes
    for shapes, cont in tabs:
        boxes["GatPoly"] += shapes
        if cont:
            boxes["Cont"].append(cont)
    labels += pins

    nets = close(board.shapes)
    boxes["Metal1"] = [box for shapes in nets.values() for box in shapes]
    report = {"order": [gate.label() for gate in gates], "breaks": list(network(cell).breaks),
              "columns": len(gates), "sites": sites, "spread": spread, "stages": list(network(cell).stages)}
    return Drawing(width, boxes, nets, labels, report)


@dataclass
class Piece:
    """A poly line, or the part of a cut one that crosses some rows, with the net it carries."""
    gate: Gate
    rows: tuple
    net: str
    boxes: list


def poly_pieces(cell, gates, activ, gap):
    bottom = snap(min(box[1] for _, box in activ) - POLY_ENDCAP)
    top = snap(max(box[3] for _, box in activ) + POLY_ENDCAP)
    middle = snap((gap[0] + gap[1]) / 2)
    pieces = []
    for gate in gates:
        for rows, net in gate.pieces():
            if len(rows) == 2 and len(set(gate.lengths.values())) == 1:
                half = gate.length / 2
                pieces.append(Piece(gate, rows, net, [(snap(gate.x - half), bottom, snap(gate.x + half), top)]))
                continue
            boxes = []
            for row in rows:
                half = gate.lengths[row] / 2
                y0, y1 = band(cell, row, gate.widths[row])
                if row == "nmos":
                    low, high = bottom, middle if len(rows) == 2 else snap(y1 + POLY_ENDCAP)
                else:
                    low, high = middle if len(rows) == 2 else snap(y0 - POLY_ENDCAP), top
                boxes.append((snap(gate.x - half), low, snap(gate.x + half), high))
            pieces.append(Piece(gate, rows, net, boxes))
    return pieces


def band(cell, row, width):
    if width < ACTIV_WIDTH - 1e-9:
        raise LayoutError(f"{cell.name}: a {width} um {row} device is narrower than Act.a allows ({ACTIV_WIDTH} um)")
    if row == "nmos":
        y0, y1 = t.NMOS_BAND[0], t.NMOS_BAND[0] + width
        fits = y1 <= t.NMOS_BAND[1] + 1e-9
    else:
        y0, y1 = t.PMOS_BAND[1] - width, t.PMOS_BAND[1]
        fits = y0 >= t.PMOS_BAND[0] - 1e-9
    if not fits:
        raise LayoutError(f"{cell.name}: a {width} um {row} device does not fit its band")
    return snap(y0), snap(y1)


# ROUTING

def route(cell, board, terminals, poly, gap, width):
    """Wire every net in Metal1, with gate contacts and pin pads. Tries net orders in turn."""
    wired = [net for net, groups in terminals.items() if len(groups) > 1]
    failures = []
    for order in itertools.islice(itertools.permutations(wired), ORDERS):
        trial = copy_board(board)
        try:
            for net in order:
                trial.connect(net, terminals[net])
            tabs, pins = contact_gates(cell, trial, poly, gap, width)
            pins += place_outputs(cell, trial, width)
            return trial, tabs, pins
        except RouteError as error:
            failures.append(str(error))
    raise RouteError(failures[-1] if failures else "nothing to route")


# TRACKS

@dataclass
class Plan:
    boxes: list = field(default_factory=list)       # (net, Metal1 box)
    tabs: list = field(default_factory=list)        # (x, y, vertical)


def contact_range(vertical, low, high):
    """Heights at which a vertical's poly can take a contact."""
    _, _, piece = vertical
    if piece is None or len(piece.rows) == 2 or len(piece.gate.pieces()) == 1:
        return low, high
    cut = 2 * TAB + POLY_SPACE
    return (low, high - cut) if piece.rows == ("nmos",) else (low + cut, high)


def segment_boxes(net, y, verticals):
    xs = [x for _, x, _ in verticals]
    boxes = [(snap(min(xs) - CONT_HALF), snap(y - CONT_HALF), snap(max(xs) + CONT_HALF), snap(y + CONT_HALF))]
    boxes += [(snap(x - CONT_HALF), snap(y - CONT_HALF - METAL1_ENDCAP), snap(x + CONT_HALF),
               snap(y + CONT_HALF + METAL1_ENDCAP)) for x in xs]
    return [(net, box) for box in boxes]


def fits(board, plan, net, y, verticals, low, high):
    for vertical in verticals:
        first, last = contact_range(vertical, low, high)
        if not first - 1e-9 <= y <= last + 1e-9:
            return False
        _, x, piece = vertical
        for other_x, other_y, other in plan.tabs:
            if other is vertical:
                # a track that meets a link away from the link's own contact needs Cnt.b to it
                if 1e-9 < abs(other_y - y) < t.CONTACT + CONT_SPACE - 1e-9:
                    return False
                continue
            partner = other[2]
            if piece is not None and partner is not None and partner.gate is piece.gate:
                # the NMOS part of a cut line takes its contact below the PMOS part's
                apart = 2 * TAB + POLY_SPACE
                if piece.rows == ("nmos",) and y > other_y - apart + 1e-9:
                    return False
                if piece.rows == ("pmos",) and y < other_y + apart - 1e-9:
                    return False
            # two contacts nearer than a tab and Gat.b must stand a tab and Gat.b apart in height
            if abs(other_x - x) < 2 * TAB + POLY_SPACE - 1e-9 and abs(other_y - y) < 2 * TAB + POLY_SPACE - 1e-9:
                return False
    for owner, box in segment_boxes(net, y, verticals):
        if not board.free(owner, box):
            return False
        if any(other != owner and overlaps(grow(placed, METAL1_SPACE), box)
               for other, placed in plan.boxes):
            return False
    return True


def options(verticals, heights):
    """Ways to wire one net: a single track, or two tracks that meet on one of its lines that crosses the gap."""
    ordered = sorted(verticals, key=lambda vertical: vertical[1])
    for y in heights:
        yield [(y, ordered)]
    for shared in ordered:
        _, _, piece = shared
        if piece is not None and len(piece.rows) != 2:
            continue
        rest = [vertical for vertical in ordered if vertical is not shared]
        for split in range(1, len(rest)):
            for first, second in itertools.permutations(heights, 2):
                yield [(first, [shared] + rest[:split]), (second, [shared] + rest[split:])]


def plan_tracks(cell, board, vertical, low, high, heights):
    nets = defaultdict(list)
    for item in vertical:
        nets[item[0]].append(item)
    # a net on one link alone is wired already, through the link's own contacts
    order = [net for net, items in nets.items() if not (len(items) == 1 and items[0][2] is None)]
    order.sort(key=lambda net: (-(max(x for _, x, _ in nets[net]) - min(x for _, x, _ in nets[net])), net))
    tries = itertools.count()

    def search(index, plan):
        if index == len(order):
            return plan
        net = order[index]
        for option in options(nets[net], heights):
            if next(tries) > TRACK_SEARCH:
                raise RouteError(f"no track plan within {TRACK_SEARCH} tries")
            trial = Plan(list(plan.boxes), list(plan.tabs))
            for y, verticals in option:
                if not fits(board, trial, net, y, verticals, low, high):
                    break
                trial.boxes += segment_boxes(net, y, verticals)
                trial.tabs += [(item[1], y, item) for item in verticals]
            else:
                found = search(index + 1, trial)
                if found:
                    return found
        return None

    start = Plan(tabs=[(item[1], y, item) for item in vertical if item[2] is None for y in (low, high)])
    found = search(0, start)
    if found is None:
        raise RouteError(f"{cell.name}: no track plan joins {', '.join(order)}")
    return found


def wire_tracks(cell, board, vertical, gap, width):
    """Cells of stages: each net runs along one or two Metal1 tracks across the gap, with a
    contact on every poly line of the net that the track passes."""
    low = snap(gap[0] + GATE_CONT_TO_ACTIV + CONT_HALF)
    high = snap(gap[1] - GATE_CONT_TO_ACTIV - CONT_HALF)
    rows = [box for net, boxes in board.shapes.items() if net not in RAILS for box in boxes]
    bottom = max((box[3] for box in rows if box[3] < (gap[0] + gap[1]) / 2), default=low)
    bottom = snap(max(low, bottom + METAL1_SPACE + CONT_HALF + METAL1_ENDCAP))
    heights = []
    y = bottom
    while y <= high + 1e-9:
        heights.append(snap(y))
        y += TRACK_PITCH
    plan = plan_tracks(cell, board, vertical, low, high, heights)

    trial = copy_board(board)
    for net, box in plan.boxes:
        trial.add(net, box)
    tabs = []
    stacked = defaultdict(list)
    for x, y, vertical in plan.tabs:
        stacked[id(vertical)].append((y, x))
    for heights in stacked.values():
        # two contacts on one line closer than Gat.b would leave a notch, so it is filled
        for (lower, x), (upper, _) in itertools.pairwise(sorted(heights)):
            if lower + TAB < upper - TAB < lower + TAB + POLY_SPACE - 1e-9:
                tabs.append(([(snap(x - TAB), snap(lower + TAB), snap(x + TAB), snap(upper - TAB))], None))
    for x, y, (net, _, piece) in plan.tabs:
        if piece is None and y in (low, high):
            continue
        tab = (snap(x - TAB), snap(y - TAB), snap(x + TAB), snap(y + TAB))
        shapes = [tab] if piece is None else [merge_with_gate(tab, piece.gate)] + reach(piece, y)
        cont = (snap(x - CONT_HALF), snap(y - CONT_HALF), snap(x + CONT_HALF), snap(y + CONT_HALF))
        tabs.append((shapes, cont))

    labels = []
    for pin in cell.inputs:
        spots = [(x, y) for x, y, (net, _, _) in plan.tabs if net == pin]
        if not spots:
            raise RouteError(f"{cell.name}: input {pin} drives no gate")
        labels.append(place_pin(trial, pin, spots[0], width))
    labels += place_outputs(cell, trial, width)
    return trial, tabs, labels


def copy_board(board):
    trial = Board(board.area, board.wide)
    trial.shapes = {net: list(boxes) for net, boxes in board.shapes.items()}
    return trial


def contact_heights(gap):
    """Gate contact centres between the bands, middle first."""
    # Cnt.e less the tab's Cnt.d leaves the poly 0.07 from Activ, which is Gat.d.
    low = gap[0] + GATE_CONT_TO_ACTIV + CONT_HALF
    high = gap[1] - GATE_CONT_TO_ACTIV - CONT_HALF
    if high < low:
        raise RouteError("no room between the bands for gate contacts")
    heights = {snap(low + step * 0.04) for step in range(int((high - low) / 0.04) + 1)}
    middle = (low + high) / 2
    return sorted(heights, key=lambda y: (abs(y - middle), y))


def contact_gates(cell, board, poly, gap, width):
    """A poly contact on every piece of poly, between the bands, joined to its net and to its pin."""
    tabs = []
    labels = []
    shifts = (0.0, -0.04, 0.04, -0.08, 0.08, -0.115, 0.115)
    for piece in poly:
        gate = piece.gate
        others = [box for other in poly if other is not piece for box in other.boxes]
        others += [box for shapes, _ in tabs for box in shapes]
        pinned = piece.net in cell.inputs and piece.net not in [net for net, _ in labels]
        for y, shift in itertools.product(contact_heights(gap), shifts):
            x = snap(gate.x + shift)
            tab = (snap(x - TAB), snap(y - TAB), snap(x + TAB), snap(y + TAB))
            shapes = [merge_with_gate(tab, gate)] + reach(piece, y)
            if any(spaced(shape, other) < POLY_SPACE - 1e-9 for shape in shapes for other in others):
                continue
            pad = (snap(x - CONT_HALF), snap(y - CONT_HALF - METAL1_ENDCAP),
                   snap(x + CONT_HALF), snap(y + CONT_HALF + METAL1_ENDCAP))
            if not board.free(piece.net, pad):
                continue
            trial = copy_board(board)
            try:
                existing = trial.shapes.get(piece.net, [])
                trial.connect(piece.net, ([existing] if existing else []) + [[pad]])
                if pinned:
                    labels.append(place_pin(trial, piece.net, (x, y), width))
            except RouteError:
                continue
            board.shapes = trial.shapes
            cont = (snap(x - CONT_HALF), snap(y - CONT_HALF), snap(x + CONT_HALF), snap(y + CONT_HALF))
            tabs.append((shapes, cont))
            break
        else:
            raise RouteError(f"no room for the contact of gate {piece.net} at x = {gate.x}")
    return tabs, labels


def reach(piece, y):
    """Poly from a piece that crosses one row to its contact at height y."""
    if len(piece.rows) == 2:
        return []
    (box,) = piece.boxes
    if piece.rows == ("nmos",):
        return [(box[0], box[3], box[2], snap(y))] if y > box[3] else []
    return [(box[0], snap(y), box[2], box[1])] if y < box[1] else []


def merge_with_gate(tab, gate):
    """The tab reaches across to its gate line, so the two poly shapes touch."""
    left = min(tab[0], snap(gate.x - gate.length / 2))
    right = max(tab[2], snap(gate.x + gate.length / 2))
    return (left, tab[1], right, tab[3])


def spaced(first, second):
    dx = max(second[0] - first[2], first[0] - second[2], 0.0)
    dy = max(second[1] - first[3], first[1] - second[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def place_pin(board, pin, near, width):
    """A pad on the access point nearest to a place, joined to the pin's net. Returns its label."""
    points = sorted(t.access_points(width), key=lambda p: (abs(p[0] - near[0]) + abs(p[1] - near[1]), p))
    for x, y in points:
        for half_x, half_y in ((t.PAD_HALF_X, t.PAD_HALF_Y), (t.PAD_HALF_Y, t.PAD_HALF_X)):
            pad = (snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))
            if not board.free(pin, pad):
                continue
            trial = copy_board(board)
            try:
                trial.connect(pin, [list(trial.shapes[pin]), [pad]])
            except RouteError:
                continue
            board.shapes = trial.shapes
            return pin, (x, y)
    raise RouteError(f"no access point for pin {pin}")


def place_outputs(cell, board, width):
    """A pin pad for each output and each inout, near the middle of its metal."""
    labels = []
    for pin in cell.outputs + cell.inouts:
        shapes = board.shapes.get(pin)
        if not shapes:
            raise RouteError(f"pin {pin} has no metal to reach")
        centre = (sum((b[0] + b[2]) / 2 for b in shapes) / len(shapes),
                  sum((b[1] + b[3]) / 2 for b in shapes) / len(shapes))
        labels.append(place_pin(board, pin, centre, width))
    return labels


def close(shapes):
    """Each net's Metal1 merged, with notches under the spacing rule filled."""
    closed = {}
    scale = 1 / t.DBU
    fill = round(METAL1_SPACE / 2 * scale)
    for net, boxes in shapes.items():
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(*(round(value * scale) for value in box)))
        region = region.merged().sized(fill).sized(-fill)
        pieces = region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
        closed[net] = [tuple(round(value / scale, 3) for value in
                             (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))
                       for p in pieces.each()]
    return closed


# OUTPUT

def component(cell, drawing):
    # gdsfactory is imported here, because it takes seconds and the geometry does not need it
    import gdsfactory as gf
    from ihp import LAYER, PDK

    PDK.activate()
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


def write(cell, folder, reports=None):
    path = Path(folder) / f"{cell.name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing = build_drawing(cell)
    part = component(cell, drawing)
    try:
        part.write_gds(path, with_metadata=False)
    finally:
        # a second build of the same cell in one process would clash on its name
        part.delete()
    if reports is not None:
        reports[cell.name] = dict(drawing.report, width=drawing.width)
    return path
