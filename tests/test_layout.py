import dataclasses
import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from peral import build, cells, layout, route
from peral import template as t
from peral.cells import A22OI_1, A222OI_1, DLHQ_1, INV_1, Cell, Column, DescriptionError, Device, Network, Stage
from peral.euler_check import fewest_breaks
from peral.expression import names
from peral.template_check import check

CASES = tomllib.loads((Path(__file__).parent / "cases" / "builder_functions.toml").read_text())
STAGES = tomllib.loads((Path(__file__).parent / "cases" / "builder_stages.toml").read_text())
MODELS = {"nmos": cells.NMOS, "pmos": cells.PMOS}
ROOT = Path(__file__).resolve().parents[1]


def gate_lines(drawing):
    return [box for box in drawing.boxes["GatPoly"] if box[3] - box[1] > 1.0]


def region(boxes):
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.Box(*(round(value / t.DBU) for value in box)))
    return shapes.merged()


def device_activ(drawing):
    strips = region([t.ptap_box(drawing.width), t.ntap_box(drawing.width)])
    return region(drawing.boxes["Activ"]) - strips


# CELLS OF THE LIBRARY

def test_inverter_is_three_sites_with_its_gate_on_a_site_centre():
    drawing = layout.build_drawing(INV_1)
    assert drawing.width == pytest.approx(3 * t.SITE_WIDTH)
    (gate,) = gate_lines(drawing)
    assert (gate[0] + gate[2]) / 2 == pytest.approx(t.access_x(1))


def test_read_mux_shares_one_strip():
    drawing = layout.build_drawing(A22OI_1)
    assert drawing.report["breaks"] == []
    assert drawing.report["columns"] == 4
    assert sorted(drawing.report["order"]) == ["A1", "A2", "B1", "B2"]
    assert len(gate_lines(drawing)) == 4
    # one Activ rectangle per device
    assert len(drawing.boxes["Activ"]) == 2 + 8


def markdown_rows(path, first):
    """Cells of the table rows of a committed document whose first cell is first."""
    return [[cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
            for line in (ROOT / path).read_text().splitlines() if line.startswith(f"| {first} |")]


def test_wide_read_mux_takes_the_least_breaks_of_the_brute_force():
    drawing = layout.build_drawing(A222OI_1)
    assert drawing.report["breaks"] == [4]
    assert len(drawing.report["breaks"]) == fewest_breaks(A222OI_1.function["Y"])

    # the committed layout report and study say the same
    (row,) = markdown_rows("doc/layout.md", A222OI_1.name)
    assert row[2:4] == [" ".join(drawing.report["order"]), "before column 5"]
    study = markdown_rows("doc/euler_study.md", "aoi222")
    assert len(study) == 2
    for _, _, _, order, breaks, brute in study:
        assert (breaks, brute) == ("1", "1")
        assert order.replace("\\| ", "").split() == drawing.report["order"]


def test_internal_series_nets_get_no_contact():
    drawing = layout.build_drawing(A22OI_1)
    strip = len(t.strip_contacts(drawing.width))
    gates = len(gate_lines(drawing))
    # NMOS: Y, VSS and Y; PMOS: five nodes
    assert len(drawing.boxes["Cont"]) == strip + gates + 3 + 5


@pytest.mark.parametrize("name", CASES)
def test_builder_functions_keep_the_template(name, tmp_path):
    case = CASES[name]
    inputs = tuple(names(case["expression"]))
    cell = Cell(f"test_{name}", outputs=("Y",), inputs=inputs, function={"Y": case["expression"]},
                nmos_width=case["nmos_width"], pmos_width=case["pmos_width"])
    breaks = len(cells.network(cell).breaks)
    assert breaks == case["breaks"], f"{name}: {breaks} diffusion breaks where the case allows {case['breaks']}"
    path = layout.write(cell, tmp_path)
    assert check(path, cell.name) == []
    drawing = layout.build_drawing(cell)
    assert {net for net, _ in drawing.labels} == set(cell.pins)


def stage_cell(name):
    case = STAGES[name]
    stages = []
    for stage in case["stage"]:
        devices = tuple(Device(device, MODELS[model], drain, gate, source, size)
                        for device, model, drain, gate, source, size in stage["devices"])
        columns = tuple(tuple(device or None for device in column) for column in stage["columns"])
        stages.append(Stage(stage["name"], devices, columns))
    return Cell(f"test_{name}", outputs=tuple(case["outputs"]), inputs=tuple(case["inputs"]), stages=tuple(stages))


@pytest.mark.parametrize("name", STAGES)
def test_stage_cells_keep_the_template(name, tmp_path):
    cell = stage_cell(name)
    path = layout.write(cell, tmp_path)
    assert check(path, cell.name) == []
    drawing = layout.build_drawing(cell)
    assert {net for net, _ in drawing.labels} == set(cell.pins)
    assert [stage[0] for stage in drawing.report["stages"]] == [stage.name for stage in cell.stages]


def test_clocked_buffer_cuts_its_clock_column_and_shares_diffusion():
    placed = cells.network(stage_cell("clocked_buffer"))
    assert placed.breaks == ()
    drawing = layout.build_drawing(stage_cell("clocked_buffer"))
    assert "EN/ENB" in drawing.report["order"] or "ENB/EN" in drawing.report["order"]


def test_latch_stages_place_with_one_break():
    placed = cells.network(DLHQ_1)
    # The loop starts and ends on the rails, and the output stage's two inverters meet only at a
    # rail, so the strip breaks once, inside the output stage.
    assert placed.breaks == (6,)
    assert [stage[3] for stage in placed.stages] == [(), (), (1,)]
    cut = [column for column in placed.columns
           if len({layout.network_device(DLHQ_1, device[0]).gate for device in (column.nmos, column.pmos)}) == 2]
    assert len(cut) == 2


def test_stages_that_do_not_meet_get_a_break():
    cell = stage_cell("clocked_buffer")
    enable, clocked, clear = cell.stages
    placed = cells.network(dataclasses.replace(cell, stages=(clear, enable, clocked)))
    # The enable inverter meets CLR at VSS and opens the PMOS row, but it ends on ENB,
    # where the clocked inverter cannot start.
    assert placed.breaks == (2,)
    assert [(name, first, count) for name, first, count, _ in placed.stages] == [
        ("clear", 0, 1), ("enable", 1, 1), ("clocked", 2, 2)]
    assert placed.stages[2][3] == (0,)


def test_layout_report_lists_each_stage():
    report = layout.build_drawing(stage_cell("clocked_buffer")).report
    text = build.layout_report({"test_clocked_buffer": dict(report, width=2.88)})
    assert "| test_clocked_buffer | clocked | 2 | EN/ENB A | none |" in text
    assert text.count("| test_clocked_buffer | ") == 4


def test_stage_leaving_out_a_device_fails():
    cell = stage_cell("clocked_buffer")
    clocked = cell.stages[1]
    short = dataclasses.replace(clocked, columns=clocked.columns[:1])
    cell = dataclasses.replace(cell, stages=(cell.stages[0], short, cell.stages[2]))
    with pytest.raises(DescriptionError, match="stage clocked: the columns must name every device exactly once"):
        cells.network(cell)


def test_stage_naming_a_device_twice_fails():
    cell = stage_cell("clocked_buffer")
    clocked = cell.stages[1]
    doubled = dataclasses.replace(clocked, columns=clocked.columns + (("MN1", None),))
    cell = dataclasses.replace(cell, stages=(cell.stages[0], doubled, cell.stages[2]))
    with pytest.raises(DescriptionError, match="exactly once"):
        cells.network(cell)


def test_device_described_in_two_stages_fails():
    cell = stage_cell("clocked_buffer")
    cell = dataclasses.replace(cell, stages=cell.stages + (cell.stages[0],))
    with pytest.raises(DescriptionError, match="MN0 is described twice"):
        cells.network(cell)


def test_column_with_two_gates_and_full_bands_fails():
    cell = stage_cell("clocked_buffer")
    wide = tuple(dataclasses.replace(stage, devices=tuple(
        dataclasses.replace(device, width=1.23 if device.model == cells.NMOS else 2.05) for device in stage.devices))
        for stage in cell.stages)
    with pytest.raises(layout.LayoutError, match="no poly cut fits"):
        layout.build_drawing(dataclasses.replace(cell, stages=wide))


# NARROW DEVICES

def gate_regions(drawing):
    return sorted((region(drawing.boxes["GatPoly"]) & region(drawing.boxes["Activ"])).merged().each(),
                  key=lambda gate: (gate.bbox().bottom, gate.bbox().left))


def test_narrow_channels_are_drawn_at_their_widths():
    cell = stage_cell("narrow_clocked_buffer")
    gates = gate_regions(layout.build_drawing(cell))
    assert all(gate.is_box() for gate in gates)
    heights = sorted(round(gate.bbox().height() * t.DBU, 3) for gate in gates)
    assert heights == sorted(device.width for stage in cell.stages for device in stage.devices)


def beside(activ, x, rows):
    """Heights of the Activ pieces that a thin vertical slice at x meets between two heights."""
    piece = activ & db.Region(db.Box(x - 1, rows[0], x + 1, rows[1]))
    return [round(part.bbox().height() * t.DBU, 3) for part in piece.each()]


def test_narrow_contacts_sit_on_pads_and_series_nodes_stay_narrow():
    drawing = layout.build_drawing(stage_cell("narrow_clocked_buffer"))
    activ = device_activ(drawing)
    enclosure = round(layout.ACTIV_ENCLOSE_CONT / t.DBU)
    padded = 0
    for contact in region(drawing.boxes["Cont"]).each():
        if not (db.Region(contact.bbox()) - activ).is_empty():
            continue
        pad = contact.bbox().enlarged(enclosure, enclosure)
        band = t.NMOS_BAND if pad.top < t.NMOS_BAND[1] / t.DBU else t.PMOS_BAND
        rows = (round(band[0] / t.DBU), round(band[1] / t.DBU))
        if not any(height < layout.CONTACTED_WIDTH - 1e-9 for x in (pad.left - 1, pad.right + 1)
                   for height in beside(activ, x, rows)):
            continue
        padded += 1
        assert (db.Region(pad) - activ).is_empty()
        edge = pad.bottom if band == t.NMOS_BAND else pad.top
        assert edge * t.DBU == pytest.approx(band[0] if band == t.NMOS_BAND else band[1])
    # NMOS: VSS between MN0 and MN1, Y and the far VSS; PMOS: VDD and Y
    assert padded == 5

    # the series nodes n1 and p1 lie between the clocked inverter's two gates
    nmos = [gate.bbox() for gate in gate_regions(drawing) if gate.bbox().bottom == round(t.NMOS_BAND[0] / t.DBU)]
    middle = (nmos[1].right + nmos[2].left) // 2
    assert beside(activ, middle, (0, round(t.ROW_HEIGHT / t.DBU))) == [0.15, 0.15]


def jog_distances(drawing):
    """Each vertical Activ edge inside a diffusion, with its distance to the nearest poly."""
    distances = []
    for polygon in device_activ(drawing).each():
        box = polygon.bbox()
        for edge in polygon.each_edge():
            if edge.dx() == 0 and box.left < edge.x1 < box.right:
                x = edge.x1 * t.DBU
                jog = (x, min(edge.y1, edge.y2) * t.DBU, x, max(edge.y1, edge.y2) * t.DBU)
                distances.append(min(layout.spaced(jog, poly) for poly in drawing.boxes["GatPoly"]))
    return distances


def test_narrow_jogs_keep_clear_of_the_poly():
    distances = jog_distances(layout.build_drawing(stage_cell("narrow_clocked_buffer")))
    # NMOS: four pad jogs; PMOS: three pad jogs and the step down from MP0
    assert len(distances) == 8
    assert min(distances) >= layout.GATE_TO_JOG - 1e-9


def test_device_under_act_a_fails():
    with pytest.raises(layout.LayoutError, match="Act.a"):
        layout.build_drawing(dataclasses.replace(INV_1, nmos_width=0.145))


def test_device_at_act_a_draws():
    drawing = layout.build_drawing(dataclasses.replace(INV_1, nmos_width=0.15))
    assert drawing.width == pytest.approx(3 * t.SITE_WIDTH)


def placed(monkeypatch, columns, breaks=(), devices=None):
    base = cells.network(A22OI_1)
    fake = Network(devices if devices is not None else base.devices, tuple(columns), tuple(breaks))
    monkeypatch.setattr(layout, "network", lambda cell: fake)


def test_empty_placement_fails(monkeypatch):
    placed(monkeypatch, [])
    with pytest.raises(layout.LayoutError, match="no columns"):
        layout.build_drawing(A22OI_1)


def test_placement_without_a_needed_break_fails(monkeypatch):
    columns = list(cells.network(A22OI_1).columns)
    placed(monkeypatch, [columns[0], columns[2], columns[1], columns[3]])
    with pytest.raises(layout.LayoutError, match="no break is placed"):
        layout.build_drawing(A22OI_1)


def test_break_where_diffusion_is_shared_fails(monkeypatch):
    placed(monkeypatch, cells.network(A22OI_1).columns, breaks=(2,))
    with pytest.raises(layout.LayoutError, match="diffusion is shared"):
        layout.build_drawing(A22OI_1)


def test_placement_naming_an_unknown_device_fails(monkeypatch):
    columns = list(cells.network(A22OI_1).columns)
    first = columns[0]
    columns[0] = Column(("MN9",) + first.nmos[1:], first.pmos)
    placed(monkeypatch, columns)
    with pytest.raises(layout.LayoutError, match="MN9"):
        layout.build_drawing(A22OI_1)


def test_placement_leaving_out_a_device_fails(monkeypatch):
    columns = list(cells.network(A22OI_1).columns)
    columns[0] = Column(columns[0].nmos, None)
    placed(monkeypatch, columns)
    with pytest.raises(layout.LayoutError, match="placed 0 times"):
        layout.build_drawing(A22OI_1)


# ROUTER

AREA = (0.0, 0.0, 3.0, 3.0)


def test_space_at_the_limit_is_free_and_past_it_is_not():
    board = route.Board(AREA)
    board.add("a", (1.0, 1.0, 1.16, 2.0))
    assert board.free("b", (1.34, 1.0, 1.5, 2.0))
    assert not board.free("b", (1.335, 1.0, 1.495, 2.0))
    assert board.free("a", (1.17, 1.0, 1.33, 2.0))


def test_wide_nets_ask_for_more_space():
    board = route.Board(AREA, wide=["rail"])
    board.add("rail", (0.0, 0.0, 3.0, 0.44))
    assert board.free("b", (1.0, 0.66, 1.16, 1.0))
    assert not board.free("b", (1.0, 0.655, 1.16, 1.0))


def test_box_outside_the_area_is_not_free():
    board = route.Board(AREA)
    assert not board.free("a", (-0.005, 1.0, 0.155, 1.5))


def test_route_goes_round_a_wall():
    board = route.Board(AREA)
    board.add("wall", (1.4, 0.0, 1.6, 2.4))
    board.connect("a", [[(0.3, 0.3, 0.46, 0.56)], [(2.5, 0.3, 2.66, 0.56)]])
    wires = board.shapes["a"]
    assert max(box[3] for box in wires) > 2.4 + route.SPACE
    for box in wires:
        assert board.free("a", box)


def test_walled_off_terminal_fails():
    board = route.Board(AREA)
    board.add("wall", (1.4, 0.0, 1.6, 3.0))
    with pytest.raises(route.RouteError, match="no path"):
        board.connect("a", [[(0.3, 0.3, 0.46, 0.56)], [(2.5, 0.3, 2.66, 0.56)]])


def test_terminal_without_room_fails():
    board = route.Board(AREA)
    board.add("b", (1.0, 1.0, 1.16, 1.5))
    with pytest.raises(route.RouteError, match="no room"):
        board.connect("a", [[(1.2, 1.0, 1.36, 1.5)], [(2.5, 0.3, 2.66, 0.56)]])


def test_notches_under_the_spacing_rule_are_filled():
    closed = layout.close({"a": [(0.0, 0.0, 0.16, 1.0), (0.335, 0.0, 0.495, 1.0), (0.0, 0.9, 0.495, 1.0)]})
    assert closed["a"] == [(0.0, 0.0, 0.495, 1.0)]
    kept = layout.close({"a": [(0.0, 0.0, 0.16, 1.0), (0.345, 0.0, 0.505, 1.0), (0.0, 0.9, 0.505, 1.0)]})
    assert len(kept["a"]) > 1


# TRACKS OF A CELL OF STAGES

def test_latch_wiring_leaves_no_poly_notch():
    poly = region(layout.build_drawing(DLHQ_1).boxes["GatPoly"])
    assert poly.space_check(180).is_empty()
    assert poly.notch_check(180).is_empty()


def test_track_search_past_its_count_fails(monkeypatch):
    monkeypatch.setattr(layout, "TRACK_SEARCH", 3)
    with pytest.raises(layout.LayoutError, match="no track plan within 3 tries"):
        layout.build_drawing(DLHQ_1)


def cut_column(cell):
    drawing_gates = layout.strip(cell)[1]
    gate = next(gate for gate in drawing_gates if len(gate.pieces()) == 2)
    pieces = [layout.Piece(gate, rows, net, []) for rows, net in gate.pieces()]
    return {piece.rows[0]: (piece.net, gate.x, piece) for piece in pieces}


@pytest.mark.parametrize("nmos_y, pmos_y, fits", [
    (2.0, 2.48, True),
    (2.0, 2.475, False),
    (2.48, 2.0, False),
], ids=["a tab and Gat.b apart", "5 nm closer", "nmos above"])
def test_cut_column_takes_its_nmos_contact_below_the_pmos_one(nmos_y, pmos_y, fits):
    cell = stage_cell("clocked_buffer")
    vertical = cut_column(cell)
    plan = layout.Plan(tabs=[(vertical["pmos"][1], pmos_y, vertical["pmos"])])
    board = route.Board((-1.0, -1.0, 10.0, 6.0))
    assert layout.fits(board, plan, vertical["nmos"][0], nmos_y, [vertical["nmos"]], 1.0, 4.0) == fits


@pytest.mark.parametrize("y, fits", [(4.0, True), (3.66, True), (3.665, False)],
                         ids=["on the link contact", "Cnt.b apart", "5 nm closer"])
def test_track_keeps_cont_space_to_a_link_contact(y, fits):
    link = ("qint_b", 2.0, None)
    plan = layout.Plan(tabs=[(2.0, 1.0, link), (2.0, 4.0, link)])
    board = route.Board((-1.0, -1.0, 10.0, 6.0))
    assert layout.fits(board, plan, "qint_b", y, [link], 1.0, 4.0) == fits


def test_stage_net_joined_in_one_row_only_fails():
    cell = stage_cell("clocked_buffer")
    enable, clocked, clear = cell.stages
    # the clear device's gate on the clocked inverter's inner NMOS node gives n1 a contact in one row
    gated = dataclasses.replace(clear, devices=(dataclasses.replace(clear.devices[0], gate="n1"),))
    with pytest.raises(layout.LayoutError, match="n1 joins diffusion in one row only"):
        layout.build_drawing(dataclasses.replace(cell, stages=(enable, clocked, gated)))


def test_column_of_two_lengths_draws_each_row_at_its_own():
    cell = dataclasses.replace(INV_1, name="test_inv_long_p", pmos_length=0.2)
    drawing = layout.build_drawing(cell)
    lines = gate_lines(drawing)
    widths = sorted(round(box[2] - box[0], 3) for box in lines)
    assert widths == [0.13, 0.2]
    nmos_line = next(box for box in lines if round(box[2] - box[0], 3) == 0.13)
    pmos_line = next(box for box in lines if round(box[2] - box[0], 3) == 0.2)
    assert nmos_line[1] < t.NMOS_BAND[0] and pmos_line[3] > t.PMOS_BAND[1]
    assert nmos_line[3] == pmos_line[1]


def test_stage_device_of_an_unknown_model_fails():
    cell = stage_cell("clocked_buffer")
    enable = cell.stages[0]
    odd = dataclasses.replace(enable, devices=(dataclasses.replace(enable.devices[0], model="nokit_nmos"),
                                               enable.devices[1]))
    with pytest.raises(DescriptionError, match="no known model nokit_nmos"):
        cells.network(dataclasses.replace(cell, stages=(odd,) + cell.stages[1:]))


# DRIVERS AND TIE CELL

def test_fingers_are_parallel_edges_that_share_every_node():
    placed = cells.network(cells.INV_4)
    assert placed.breaks == ()
    nets = [placed.columns[0].nmos[1]] + [column.nmos[2] for column in placed.columns]
    assert nets in (["VSS", "Y", "VSS", "Y", "VSS"], ["Y", "VSS", "Y", "VSS", "Y"])
    widths = {(device.model, device.width) for device in placed.devices}
    assert len(placed.devices) == 8 and widths == {(cells.NMOS, 0.40), (cells.PMOS, 0.60)}


def test_one_finger_draws_as_the_plain_gate():
    single = dataclasses.replace(cells.INV_4, fingers=1)
    assert len(cells.network(single).devices) == 2


def test_buffer_and_tie_cell_place_without_a_break():
    for cell in (cells.BUF_4, cells.TIEHL):
        assert cells.network(cell).breaks == (), cell.name


def test_tie_cell_pairs_each_diode_with_the_device_it_starts():
    placed = cells.network(cells.TIEHL)
    gates = [{layout.network_device(cells.TIEHL, device[0]).gate for device in (column.nmos, column.pmos)}
             for column in placed.columns]
    assert sorted(map(sorted, gates)) == [["HI"], ["LO"]]
