import argparse
import json
import math
import re
import sys
from html import escape
from pathlib import Path

import klayout.db as db

from peral import verilog
from peral.bench import KIT_DESCRIPTIONS
from peral.cells import CELLS, network
from peral.liberty import LibertyError, parse
from peral.simulation import LOADS, SLEWS
from peral.tie_bench import LOAD, STARTS, STEP, STEPS

SITE_WIDTH = 0.48
CORNERS = ("tt", "ss")
PICTURE_WIDTH = 400               # px

# Drawing layers from bottom to top: name, GDS layer and datatype (as in the kit's
# sg13g2.lyp and the ihp-gdsfactory LAYER map), fill colour and fill opacity.
LAYERS = (
    ("NWell", 31, 0, "#d9c36a", "0.35"),
    ("pSD", 14, 0, "#c060c0", "0.2"),
    ("Activ", 1, 0, "#20a040", "0.55"),
    ("GatPoly", 5, 0, "#d03020", "0.65"),
    ("Metal1", 8, 0, "#2f5fd0", "0.45"),
    ("Cont", 6, 0, "#202020", "0.85"),
)
BOUNDARY = (189, 4)               # prBoundary.boundary
LABELS = (8, 25)                  # Metal1.text

SUMMARIES = {
    "peral_inv_1": "an inverter of unit drive strength",
    "peral_a22oi_1": "a two-by-two AND-OR-invert gate of unit drive strength",
    "peral_dlhq_1": "a D latch, transparent while its gate is high, with a Q output of unit drive strength",
    "peral_inv_4": "an inverter of four parallel fingers, the library's driver",
    "peral_buf_4": "a two-stage buffer whose output inverter has three parallel fingers",
    "peral_tiehl": "a tie cell with a high output HI and a low output LO",
    "peral_tap": "a row-end tap with no device",
    "peral_fill_1": "a filler with no device",
    "peral_dlclkp_1": "an integrated clock gate for a word line, whose enable is latched while its clock is low",
    "peral_a222oi_1": "a three-by-two AND-OR-invert gate of unit drive strength, the read mux over three words",
    "peral_cmp_1": "a CAM bit compare on true and complement lines, whose output is high on a match",
    "peral_nor2_0": "a two-input NOR gate sized for standby, the driver of word and search lines",
    "peral_pchg_1": "the line-end cell of a precharged line: precharge device, keeper and sense inverter",
}
ROM_SUMMARY = "a ROM word cell whose bit lines are pulled low while its word line is high"
LINE_BENCHES = {"rom_line": "ROM read line of four words"}

FIGURES = (
    ("tpd_ps", "Propagation delay tpd, worst arc (ps)"),
    ("tr_ps", "Output rise time tr, 10 to 90 % (ps)"),
    ("tf_ps", "Output fall time tf, 10 to 90 % (ps)"),
    ("power_uw", "Average power, 100 MHz into 10 fF (uW)"),
    ("leakage_pw", "Standby leakage (pW)"),
)
LATCH_FIGURES = ("leakage_all_pw",)
CLOCK_GATE_FIGURES = ("leakage_clk_low_pw",)
TIE_FIGURES = (
    ("hi_pct", f"HI with {LOAD * 1e6:g} uA drawn from it (% of VDD)"),
    ("lo_pct", f"LO with {LOAD * 1e6:g} uA driven into it (% of VDD)"),
    ("leakage_pw", "Standby leakage, outputs unloaded (pW)"),
)
START_FIGURES = (("start_hi_pct", True), ("start_lo_pct", False))   # (key, must be positive)


class DatasheetError(Exception):
    pass


def significant(value, digits=4):
    """Fixed text for a figure: four significant digits, never an exponent."""
    if value == 0:
        return "0"
    rounded = f"{value:.{digits - 1}e}"
    exponent = int(rounded.split("e")[1])
    return f"{float(rounded):.{max(0, digits - 1 - exponent)}f}"


def corner_name(corner, figures):
    return f"{corner} ({figures['vdd']:g} V, {figures['temp']:g} C)"


# LEF

def lef_size(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no LEF")
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: no SIZE line")
    try:
        width, height = float(match.group(1)), float(match.group(2))
    except ValueError:
        raise DatasheetError(f"{path}: unreadable SIZE {match.group(0).strip()!r}") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise DatasheetError(f"{path}: SIZE {width:g} by {height:g} is not a cell")
    sites = round(width / SITE_WIDTH)
    if abs(sites * SITE_WIDTH - width) > 1e-6:
        raise DatasheetError(f"{path}: width {width:g} um is not a whole number of {SITE_WIDTH:g} um sites")
    return width, height, sites


def lef_pins(path, cell):
    """The LEF must hold exactly the cell's pins."""
    found = re.findall(r"^\s*PIN\s+(\S+)", path.read_text(), re.MULTILINE)
    if sorted(found) != sorted(cell.pins):
        raise DatasheetError(f"{path}: pins {' '.join(found) or 'none'}, not {' '.join(cell.pins)}")


# LIBERTY

def read_liberty(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no Liberty file")
    try:
        library = parse(path.read_text())
    except LibertyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return library


def pin_capacitances(path, cell, vdd, temp):
    """Input pin capacitance in pF for every input of the cell, checked against the bench's corner."""
    library = read_liberty(path)

    units = [group["args"] for group in library["groups"] if group["name"] == "capacitive_load_unit"]
    if units != [["1", "pf"]]:
        raise DatasheetError(f"{path}: capacitance unit is {units}, not 1 pF")
    for key, expected in (("nom_voltage", vdd), ("nom_temperature", temp)):
        try:
            found = float(library["attributes"][key])
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: no readable {key}") from None
        if abs(found - expected) > 1e-6:
            raise DatasheetError(f"{path}: {key} is {found:g}, but the bench ran at {expected:g}")

    groups = [group for group in library["groups"] if group["name"] == "cell" and group["args"] == [cell.name]]
    if len(groups) != 1:
        raise DatasheetError(f"{path}: {len(groups)} cell groups for {cell.name}")
    # a clock gate's statetable node is an internal pin, which no port draws
    pins = {group["args"][0]: group["attributes"] for group in groups[0]["groups"]
            if group["name"] == "pin" and len(group["args"]) == 1
            and group["attributes"].get("direction") != "internal"}
    if set(pins) != set(cell.inputs + cell.outputs):
        raise DatasheetError(f"{path}: {cell.name} has pins {sorted(pins)}, "
                             f"not {sorted(cell.inputs + cell.outputs)}")

    capacitances = {}
    for pin in cell.inputs + cell.outputs:
        direction = cell.direction(pin).lower()
        if pins[pin].get("direction") != direction:
            raise DatasheetError(f"{path}: {cell.name} pin {pin} is {pins[pin].get('direction')}, not {direction}")
        if direction != "input":
            continue
        if "capacitance" not in pins[pin]:
            raise DatasheetError(f"{path}: {cell.name} pin {pin} has no capacitance")
        try:
            value = float(pins[pin]["capacitance"])
        except ValueError:
            raise DatasheetError(f"{path}: {cell.name} pin {pin} capacitance "
                                 f"{pins[pin]['capacitance']!r} is not a number") from None
        if not (value > 0 and math.isfinite(value)):
            raise DatasheetError(f"{path}: {cell.name} pin {pin} capacitance {value:g} is not positive")
        capacitances[pin] = value
    return capacitances


# BENCH

def bench_number(figures, key, where, positive=True):
    if key not in figures:
        raise DatasheetError(f"{where}: no {key}")
    value = figures[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{where}: {key} is {value!r}, not a number")
    if positive and value <= 0:
        raise DatasheetError(f"{where}: {key} is {value!r}, not positive")
    return float(value)


def read_bench(path, cell):
    if not path.is_file():
        raise DatasheetError(f"{path}: no bench results")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a JSON object")
    if data.get("cell") != cell.name:
        raise DatasheetError(f"{path}: bench of {data.get('cell')!r}, not {cell.name}")
    # a tie cell is set beside the kit's pair, a list of two names
    kits = data.get("kit") if cell.levels else [data.get("kit")]
    if (not isinstance(kits, list) or len(kits) != (2 if cell.levels else 1)
            or not all(isinstance(kit, str) and kit.strip() for kit in kits)):
        raise DatasheetError(f"{path}: no kit")
    if not isinstance(data.get("command"), str) or not data["command"].strip():
        raise DatasheetError(f"{path}: no command")
    corners = data.get("corners")
    if not isinstance(corners, dict):
        raise DatasheetError(f"{path}: no corners")

    if cell.levels:
        keys, alone = [key for key, _ in TIE_FIGURES], START_FIGURES
    else:
        extra = LATCH_FIGURES if cell.latch else CLOCK_GATE_FIGURES if cell.clock_gate else ()
        keys, alone = [key for key, _ in FIGURES] + list(extra), ()
    results = {}
    for corner in CORNERS:
        where = f"{path}, corner {corner}"
        if not isinstance(corners.get(corner), dict):
            raise DatasheetError(f"{where}: missing")
        figures = corners[corner]
        result = {"vdd": bench_number(figures, "vdd", where),
                  "temp": bench_number(figures, "temp", where, positive=False)}
        for key in keys:
            result[key] = bench_number(figures, key, where)
            result[f"kit_{key}"] = bench_number(figures, f"kit_{key}", where)
        for key, positive in alone:
            result[key] = bench_number(figures, key, where, positive)
        results[corner] = result
    return data["kit"], data["command"], results


# LAYOUT PICTURE

def outline(polygon):
    """Hull and holes of a polygon, with y flipped so that SVG shows the layout upright."""
    rings = [[(point.x, -point.y) for point in polygon.each_point_hull()]]
    for hole in range(polygon.holes()):
        rings.append([(point.x, -point.y) for point in polygon.each_point_hole(hole)])
    return tuple(tuple(ring) for ring in rings)


def path_data(rings):
    return " ".join("M " + " L ".join(f"{x},{y}" for x, y in ring) + " Z" for ring in rings)


def read_layout(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f"{path}: unreadable GDS ({str(error).split(' in Layout.read')[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{path}: {len(tops)} top cells, not one")
    # SVG coordinates are database units, so they are only nanometres at this grid
    if abs(layout.dbu - 0.001) > 1e-12:
        raise DatasheetError(f"{path}: database unit is {layout.dbu:g} um, not 1 nm")
    top = tops[0]

    def region(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return []
        return sorted(outline(polygon) for polygon in db.Region(top.begin_shapes_rec(index)).merged().each())

    shapes = {}
    for name, layer, datatype, _, _ in LAYERS:
        polygons = region(layer, datatype)
        if polygons:
            shapes[name] = polygons
    if not shapes:
        drawing = ", ".join(f"{name} ({layer}/{datatype})" for name, layer, datatype, _, _ in LAYERS)
        raise DatasheetError(f"{path}: none of the drawing layers {drawing}")

    labels = []
    index = layout.find_layer(*LABELS)
    if index is not None:
        shape_iterator = top.begin_shapes_rec(index)
        while not shape_iterator.at_end():
            shape = shape_iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(shape_iterator.trans())
                labels.append((text.x, -text.y, text.string))
            shape_iterator.next()
    return top.bbox(), shapes, region(*BOUNDARY), sorted(labels)


def svg(path):
    box, shapes, boundary, labels = read_layout(path)
    margin = max(box.width(), box.height()) // 25
    left, top = box.left - margin, -box.top - margin
    width, drawing_height = box.width() + 2 * margin, box.height() + 2 * margin

    def pixels(count):
        return (count * width + PICTURE_WIDTH // 2) // PICTURE_WIDTH

    # legend rows under the drawing
    entries = [(name, fill, opacity) for name, _, _, fill, opacity in LAYERS if name in shapes]
    columns = 3
    rows = -(-(len(entries) + bool(boundary)) // columns)
    row_height, swatch, font = pixels(18), pixels(12), pixels(12)
    legend_top = top + drawing_height
    height = drawing_height + rows * row_height + pixels(8)

    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{PICTURE_WIDTH}" '
             f'height="{(PICTURE_WIDTH * height + width // 2) // width}" viewBox="{left} {top} {width} {height}">',
             f'<rect x="{left}" y="{top}" width="{width}" height="{height}" fill="#ffffff"/>']
    for name, fill, opacity in entries:
        lines.append(f'<g id="{name}" fill="{fill}" fill-opacity="{opacity}" fill-rule="evenodd" '
                     f'stroke="{fill}" stroke-width="{pixels(1)}">')
        lines += [f'<path d="{path_data(rings)}"/>' for rings in shapes[name]]
        lines.append("</g>")
    if boundary:
        lines.append(f'<g id="prBoundary" fill="none" stroke="#000000" stroke-width="{pixels(1)}" '
                     f'stroke-dasharray="{pixels(4)} {pixels(3)}">')
        lines += [f'<path d="{path_data(rings)}"/>' for rings in boundary]
        lines.append("</g>")
    if labels:
        lines.append(f'<g id="labels" fill="#000000" font-family="sans-serif" font-size="{font}" '
                     f'text-anchor="middle" dominant-baseline="middle">')
        lines += [f'<text x="{x}" y="{y}">{escape(text)}</text>' for x, y, text in labels]
        lines.append("</g>")

    lines.append(f'<g id="legend" font-family="sans-serif" font-size="{font}" dominant-baseline="middle">')
    legend = [(name, f'fill="{fill}" fill-opacity="{opacity}"') for name, fill, opacity in entries]
    if boundary:
        legend.append(("prBoundary", f'fill="none" stroke="#000000" stroke-width="{pixels(1)}"'))
    column_width = (width - 2 * margin) // columns
    for number, (name, style) in enumerate(legend):
        x = left + margin + (number % columns) * column_width
        y = legend_top + (number // columns) * row_height
        lines.append(f'<rect x="{x}" y="{y}" width="{swatch}" height="{swatch}" {style}/>')
        lines.append(f'<text x="{x + swatch + pixels(4)}" y="{y + swatch // 2}">{name}</text>')
    lines += ["</g>", "</svg>"]
    return "\n".join(lines) + "\n"


# PAGE

def function_text(cell):
    if cell.latch:
        data, enable = cell.latch
        output, = cell.outputs
        return f"{output} follows {data} while {enable} is high, and holds while {enable} is low"
    if cell.clock_gate:
        enable, clock = cell.clock_gate
        output, = cell.outputs
        return f"{output} = {clock} & {enable}, with {enable} latched while {clock} is low"
    # a bar must be escaped even inside a code span, or it splits the table cell
    return ", ".join(f"`{output} = {expression}`".replace("|", "\\|")
                     for output, expression in cell.function.items())


def page(cell, kit, command, bench, capacitances, size, bench_path, liberty_paths):
    width, height, sites = size
    summary = SUMMARIES.get(cell.name, "a level-sensitive latch" if cell.latch else "a combinational cell")
    lines = [f"# {cell.name}", "",
             f"{cell.name} is {summary}, drawn on the IHP SG13G2 kit.", "",
             "| Property | Value |", "|---|---|",
             f"| Function | {function_text(cell)} |",
             f"| Nearest kit cell | {kit} |",
             f"| Size | {width:g} by {height:g} um |",
             f"| Area | {significant(width * height)} um2 |",
             f"| Sites | {sites} |", "",
             f"![layout]({cell.name}.svg)", ""]

    names = {corner: corner_name(corner, bench[corner]) for corner in CORNERS}
    lines += ["## Pins", "", "Input capacitance is given in fF at each corner.", "",
              "| Pin | Direction | " + " | ".join(names[corner] for corner in CORNERS) + " |",
              "|---|---|" + "---|" * len(CORNERS)]
    for pin in cell.inputs:
        lines.append(f"| {pin} | input | "
                     + " | ".join(significant(capacitances[corner][pin] * 1000) for corner in CORNERS) + " |")
    for pin in cell.outputs:
        lines.append(f"| {pin} | output |" + " |" * len(CORNERS))
    lines += ["| VDD | power |" + " |" * len(CORNERS), "| VSS | ground |" + " |" * len(CORNERS), ""]

    lines += ["## Bench figures", "",
              f"Every figure is set beside the same measurement of {kit}, "
              "and the ratio is ours over the kit's.", "",
              f"| Figure | Corner | {cell.name} | {kit} | Ratio |", "|---|---|---|---|---|"]
    for key, label in FIGURES:
        for corner in CORNERS:
            ours, theirs = bench[corner][key], bench[corner][f"kit_{key}"]
            lines.append(f"| {label} | {names[corner]} | {significant(ours)} | {significant(theirs)} | "
                         f"{significant(ours / theirs)} |")
    lines.append("")
    if cell.latch:
        ours = [significant(bench[corner]["leakage_all_pw"]) for corner in CORNERS]
        theirs = [significant(bench[corner]["kit_leakage_all_pw"]) for corner in CORNERS]
        lines += ["Standby leakage is the mean of the four hold states. The mean of all six states is "
                  f"{ours[0]} pW at {names['tt']} and {ours[1]} pW at {names['ss']}, "
                  f"against {theirs[0]} and {theirs[1]} pW for {kit}.", ""]
    if cell.clock_gate:
        clock = cell.clock_gate[1]
        ours = [significant(bench[corner]["leakage_clk_low_pw"]) for corner in CORNERS]
        theirs = [significant(bench[corner]["kit_leakage_clk_low_pw"]) for corner in CORNERS]
        lines += [f"Standby leakage is the mean of the six states that exist. With {clock} low, as a stopped "
                  f"block rests, the mean of the two states is {ours[0]} pW at {names['tt']} and {ours[1]} pW "
                  f"at {names['ss']}, against {theirs[0]} and {theirs[1]} pW for {kit}.", ""]
    if cell.pairs:
        pairs = " and ".join(f"{true} with {complement}" for true, complement in cell.pairs)
        kit_pairs = next((description.pairs for description in KIT_DESCRIPTIONS.values()
                          if description.name == kit and description.pairs), ())
        mapping = ", ".join(f"{ours} on {theirs}" for pair, kit_pair in zip(cell.pairs, kit_pairs)
                            for ours, theirs in zip(pair, kit_pair))
        if len(kit_pairs) != len(cell.pairs):
            raise DatasheetError(f"{cell.name}: the bench gives {kit} no pairs to match ours")
        lines += [f"Only states with each pair ({pairs}) at unlike levels are legal. The bench and the Liberty "
                  f"tables move a pair together, and {kit} was driven the same way ({mapping}).", ""]
    lines.append(f"The figures were measured by `{command}` ({bench_path}). The pin capacitances are "
                 f"read from {' and '.join(str(path) for path in liberty_paths)}.")
    return "\n".join(lines) + "\n"


def tie_page(cell, kits, command, bench, size, bench_path, liberty_paths):
    width, height, sites = size
    pair = " and ".join(kits)
    lines = [f"# {cell.name}", "",
             f"{cell.name} is {SUMMARIES.get(cell.name, 'a tie cell')}, drawn on the IHP SG13G2 kit.", "",
             "| Property | Value |", "|---|---|",
             "| Function | " + ", ".join(f"`{output} = {level}`" for output, level in cell.levels.items()) + " |",
             f"| Nearest kit cells | {pair} |",
             f"| Size | {width:g} by {height:g} um |",
             f"| Area | {significant(width * height)} um2 |",
             f"| Sites | {sites} |", "",
             f"![layout]({cell.name}.svg)", ""]

    lines += ["## Pins", "", "| Pin | Direction |", "|---|---|"]
    lines += [f"| {pin} | output |" for pin in cell.outputs]
    lines += ["| VDD | power |", "| VSS | ground |", ""]

    names = {corner: corner_name(corner, bench[corner]) for corner in CORNERS}
    lines += ["## Bench figures", "",
              f"HI is compared with the output of {kits[0]} and LO with that of {kits[1]}, under the same load. "
              "The kit's leakage is the sum of both cells.", "",
              f"| Figure | Corner | {cell.name} | {pair} |", "|---|---|---|---|"]
    for key, label in TIE_FIGURES:
        for corner in CORNERS:
            lines.append(f"| {label} | {names[corner]} | {significant(bench[corner][key])} | "
                         f"{significant(bench[corner][f'kit_{key}'])} |")
    ratios = [significant(bench[corner]["leakage_pw"] / bench[corner]["kit_leakage_pw"]) for corner in CORNERS]
    starts = " or ".join(", ".join(STARTS).rsplit(", ", 1))
    lowest = min(bench[corner]["start_hi_pct"] for corner in CORNERS)
    highest = max(bench[corner]["start_lo_pct"] for corner in CORNERS)
    lines += ["",
              f"Our leakage is {ratios[0]} times the pair's at {names['tt']} and {ratios[1]} times at "
              f"{names['ss']}.", "",
              f"Started with no load from {starts}, the cell ends a run of {STEPS} steps of {STEP * 1000:g} ps "
              f"with HI at {significant(lowest)} % of VDD or more and LO at {significant(highest)} % or less "
              "at both corners.", "",
              f"The figures were measured by `{command}` ({bench_path}). The pins are checked against "
              f"{' and '.join(str(path) for path in liberty_paths)}."]
    return "\n".join(lines) + "\n"


def deviceless_page(cell, size, lef_path):
    width, height, sites = size
    if cell.spacer:
        role = (f"{cell.name} is {SUMMARIES.get(cell.name, 'a filler')}, drawn on the IHP SG13G2 kit. It carries the "
                "rails, the NWell and both guard strips across a gap in a row.")
    else:
        role = (f"{cell.name} is {SUMMARIES.get(cell.name, 'a tap with no device')}, drawn on the IHP SG13G2 kit. "
                "It is placed at both ends of every row, where its guard strips tie the NWell to VDD and the "
                "substrate to VSS, so that no row ends on a device cell.")
    lines = [f"# {cell.name}", "",
             role, "",
             "| Property | Value |", "|---|---|",
             f"| Size | {width:g} by {height:g} um |",
             f"| Area | {significant(width * height)} um2 |",
             f"| Sites | {sites} |", "",
             f"![layout]({cell.name}.svg)", "",
             "## Pins", "",
             "| Pin | Direction |", "|---|---|",
             "| VDD | power |", "| VSS | ground |", "",
             f"It has no logic, so it has no Liberty and no bench figures. Its size and pins are read from {lef_path}."]
    return "\n".join(lines) + "\n"


# LINE CELLS

def line_function(cell):
    if cell.precharge:
        line, precharge = cell.precharge
        (output, expression), = cell.function.items()
        return (f"`{output} = {expression}`. {line} is driven to 1 while {precharge} is low, and a keeper holds it at "
                f"1 while {output} is low")
    enables = {}
    for output, enable in cell.pulldowns.items():
        enables.setdefault(enable, []).append(f"`{output}`")
    return ", ".join(f"{' and '.join(outputs)} {'are' if len(outputs) > 1 else 'is'} pulled to 0 while {enable} is "
                     "high, and released while it is low" for enable, outputs in enables.items())


def liberty_figure(read, where):
    try:
        return read()
    except verilog.VerilogError as error:
        raise DatasheetError(f"{where}: {error}") from None


def line_figures(path, cell):
    """Capacitances, delays at the grid point, the precharge pulse width, LINE's limit and every leakage state."""
    library = read_liberty(path)
    group = liberty_figure(lambda: verilog.liberty_cell(library, cell), path)
    figures = {"capacitance": {}, "delays": {}, "leakage": {}}
    for pin in cell.inputs + cell.inouts + cell.outputs:
        attributes = liberty_figure(lambda: verilog.liberty_pin(group, cell, pin), path)["attributes"]
        if pin in cell.outputs and pin not in cell.pulldowns:
            continue
        try:
            figures["capacitance"][pin] = float(attributes["capacitance"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: {cell.name} pin {pin} has no readable capacitance") from None
    arcs = ([(cell.precharge[0], output, "combinational", ("cell_rise", "cell_fall"))
             for output in cell.outputs] if cell.precharge else
            [(enable, output, "three_state_enable", ("cell_fall",)) for output, enable in cell.pulldowns.items()])
    for related, output, kind, names in arcs:
        pin = liberty_figure(lambda: verilog.liberty_pin(group, cell, output), path)
        timing, where = liberty_figure(lambda: verilog.timing(pin, cell, related, kind), path)
        figures["delays"][(related, output)] = [liberty_figure(lambda: verilog.delay(timing, name, where), path)
                                                for name in names]
    if cell.precharge:
        line, precharge = cell.precharge
        pin = liberty_figure(lambda: verilog.liberty_pin(group, cell, precharge), path)
        timing, where = liberty_figure(lambda: verilog.timing(pin, cell, precharge, "min_pulse_width"), path)
        widths = liberty_figure(lambda: verilog.table(timing, "fall_constraint", where), path)[0]
        slews = liberty_figure(lambda: verilog.numbers(verilog.subgroups(timing, "fall_constraint")[0],
                                                       "index_1", where), path)[0]
        figures["width"] = list(zip(slews, widths))
        attributes = liberty_figure(lambda: verilog.liberty_pin(group, cell, line), path)["attributes"]
        try:
            figures["limit"] = float(attributes["max_capacitance"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: {cell.name} pin {line} has no readable max_capacitance") from None
    for state in verilog.subgroups(group, "leakage_power"):
        try:
            figures["leakage"][state["attributes"]["when"]] = float(state["attributes"]["value"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{path}: {cell.name} has a leakage state without a readable when and value") from None
    if not figures["leakage"]:
        raise DatasheetError(f"{path}: {cell.name} has no leakage state")
    for value in list(figures["capacitance"].values()) + list(figures["leakage"].values()):
        if not (value > 0 and math.isfinite(value)):
            raise DatasheetError(f"{path}: {cell.name} has a capacitance or leakage of {value:g}")
    return figures


def read_line_bench(path):
    """Our line and the kit's static counterpart at each corner, as the line bench writes them."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no line bench results")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: unreadable JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("command"), str) or not isinstance(data.get("corners"), dict):
        raise DatasheetError(f"{path}: no command or corners")
    results = {}
    for corner in CORNERS:
        where = f"{path}, corner {corner}"
        figures = data["corners"].get(corner)
        if not isinstance(figures, dict):
            raise DatasheetError(f"{where}: missing")
        results[corner] = {key: bench_number(figures, key, where, positive=key != "temp")
                           for key in ("vdd", "temp", "tpd_ps", "kit_tpd_ps", "power_uw", "kit_power_uw",
                                       "leakage_pw", "kit_leakage_pw")}
    return data["command"], results


def line_page(cell, figures, size, liberty_paths, line):
    width, height, sites = size
    summary = ROM_SUMMARY if cell.pulldowns else SUMMARIES.get(cell.name, "a cell of a precharged line")
    tt, ss = (figures[corner]["corner"] for corner in CORNERS)
    lines = [f"# {cell.name}", "",
             f"{cell.name} is {summary}, drawn on the IHP SG13G2 kit.", "",
             "| Property | Value |", "|---|---|",
             f"| Function | {line_function(cell)} |",
             "| Nearest kit cell | none, because the kit has no dynamic cell |",
             f"| Size | {width:g} by {height:g} um |",
             f"| Area | {significant(width * height)} um2 |",
             f"| Sites | {sites} |", "",
             f"![layout]({cell.name}.svg)", "",
             "## Pins", "",
             "Capacitance is given in fF at each corner. That of an inout or a pull-down output is measured with "
             "its driver off.", "",
             f"| Pin | Direction | {tt} | {ss} |", "|---|---|---|---|"]
    for pin in cell.outputs + cell.inouts + cell.inputs:
        values = [figures[corner]["capacitance"].get(pin) for corner in CORNERS]
        text = " | ".join(significant(value * 1000) if value is not None else "" for value in values)
        lines.append(f"| {pin} | {cell.direction(pin).lower()} | {text} |")
    lines += ["| VDD | power | | |", "| VSS | ground | | |", ""]

    slew, load = SLEWS[verilog.POINT[0]], LOADS[verilog.POINT[1]]
    lines += ["## Liberty figures", "",
              f"Delays are read at {significant(slew * 1000)} ps of input transition and "
              f"{significant(load * 1000)} fF of load.", "",
              f"| Figure | {tt} | {ss} |", "|---|---|---|"]
    for (related, output), _ in figures["tt"]["delays"].items():
        edges = "rise and fall" if cell.precharge else "fall"
        values = [" and ".join(significant(value * 1000) for value in figures[corner]["delays"][(related, output)])
                  for corner in CORNERS]
        lines.append(f"| {related} to {output} delay, {edges} (ps) | {values[0]} | {values[1]} |")
    if cell.precharge:
        line_pin, precharge = cell.precharge
        limits = [significant(figures[corner]["limit"] * 1000) for corner in CORNERS]
        lines.append(f"| {line_pin} max capacitance (fF) | {limits[0]} | {limits[1]} |")
        for index, (slew_value, _) in enumerate(figures["tt"]["width"]):
            values = [significant(figures[corner]["width"][index][1] * 1000) for corner in CORNERS]
            lines.append(f"| {precharge} low pulse width at {significant(slew_value * 1000)} ps of transition, "
                         f"max capacitance on {line_pin} (ps) | {values[0]} | {values[1]} |")
    for state in figures["tt"]["leakage"]:
        values = [significant(figures[corner]["leakage"][state]) if state in figures[corner]["leakage"] else ""
                  for corner in CORNERS]
        lines.append(f"| Leakage with `{state}` (pW) | {values[0]} | {values[1]} |")
    lines += ["", f"The figures are read from {' and '.join(str(path) for path in liberty_paths)}."]

    if line:
        name, path, command, bench = line
        lines += ["", "## Line bench", "",
                  f"The cell is benched in a {LINE_BENCHES[name]}, with the word-line drivers' share and the output "
                  "latch, against the same read built from the kit's static cells with its decode's share. The "
                  "ratio is ours over the kit's.", "",
                  "| Figure | Corner | ours | kit's static read | Ratio |", "|---|---|---|---|---|"]
        for key, label in (("tpd_ps", "Delay from the select, through one evaluation (ps)"),
                           ("power_uw", "Power at 100 MHz, two words that differ in every bit (uW)"),
                           ("leakage_pw", "Standby leakage with CLK low (pW)")):
            for corner in CORNERS:
                ours, theirs = bench[corner][key], bench[corner][f"kit_{key}"]
                lines.append(f"| {label} | {figures[corner]['corner']} | {significant(ours)} | "
                             f"{significant(theirs)} | {significant(ours / theirs)} |")
        lines += ["", f"The line figures were measured by `{command}` ({path})."]
    return "\n".join(lines) + "\n"


def line_build(cell, gds, lef, lib, bench):
    liberty_paths = [Path(lib) / f"peral_{corner}.lib" for corner in CORNERS]
    figures = {corner: line_figures(path, cell) for corner, path in zip(CORNERS, liberty_paths)}
    name = "rom_line"
    path = Path(bench) / f"{name}.json"
    command, results = read_line_bench(path)
    for corner in CORNERS:
        figures[corner]["corner"] = corner_name(corner, results[corner])
    lef_path = Path(lef) / f"{cell.name}.lef"
    size = lef_size(lef_path)
    lef_pins(lef_path, cell)
    picture = svg(Path(gds) / f"{cell.name}.gds")
    return line_page(cell, figures, size, liberty_paths, (name, path, command, results)), picture


# WRITING

def deviceless(cell):
    """A filler or a tap, which holds only the rails, the NWell and the guard strips."""
    return cell.spacer or not (cell.characterised or network(cell).devices)


def datasheet_cells():
    return [name for name, cell in CELLS.items() if cell.characterised or deviceless(cell)]


def build(name, gds="build/gds", lef="build/lef", lib="build/lib", bench="build/bench"):
    """The page and the picture of one cell, as text, before anything is written."""
    if name not in CELLS:
        raise DatasheetError(f"{name}: no such cell")
    cell = CELLS[name]
    if deviceless(cell):
        lef_path = Path(lef) / f"{name}.lef"
        size = lef_size(lef_path)
        lef_pins(lef_path, cell)
        return deviceless_page(cell, size, lef_path), svg(Path(gds) / f"{name}.gds")
    if cell.levels:
        return tie_build(cell, gds, lef, lib, bench)
    if cell.precharge or cell.pulldowns:
        return line_build(cell, gds, lef, lib, bench)
    if not cell.characterised:
        raise DatasheetError(f"{name}: devices but no function, latch or tie levels, so no datasheet")

    bench_path = Path(bench) / f"{name}.json"
    kit, command, figures = read_bench(bench_path, cell)
    liberty_paths = [Path(lib) / f"peral_{corner}.lib" for corner in CORNERS]
    capacitances = {corner: pin_capacitances(path, cell, figures[corner]["vdd"], figures[corner]["temp"])
                    for corner, path in zip(CORNERS, liberty_paths)}
    size = lef_size(Path(lef) / f"{name}.lef")
    picture = svg(Path(gds) / f"{name}.gds")
    text = page(cell, kit, command, figures, capacitances, size, bench_path, liberty_paths)
    return text, picture


def tie_build(cell, gds, lef, lib, bench):
    bench_path = Path(bench) / f"{cell.name}.json"
    kits, command, figures = read_bench(bench_path, cell)
    liberty_paths = [Path(lib) / f"peral_{corner}.lib" for corner in CORNERS]
    for corner, path in zip(CORNERS, liberty_paths):
        pin_capacitances(path, cell, figures[corner]["vdd"], figures[corner]["temp"])
    lef_path = Path(lef) / f"{cell.name}.lef"
    size = lef_size(lef_path)
    lef_pins(lef_path, cell)
    picture = svg(Path(gds) / f"{cell.name}.gds")
    return tie_page(cell, kits, command, figures, size, bench_path, liberty_paths), picture


def write(name, out="build/datasheets", **folders):
    text, picture = build(name, **folders)
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.svg").write_bytes(picture.encode())
    (folder / f"{name}.md").write_bytes(text.encode())
    return folder / f"{name}.md"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.datasheet")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--bench", default="build/bench")
    parser.add_argument("--out", default="build/datasheets")
    options = parser.parse_args(arguments)

    failed = []
    for name in options.cells or datasheet_cells():
        try:
            page = write(name, options.out, gds=options.gds, lef=options.lef, lib=options.lib, bench=options.bench)
            print(f"wrote {page}")
        except DatasheetError as error:
            print(f"datasheet: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        sys.exit(f"datasheet: no page for {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv[1:])
