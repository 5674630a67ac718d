import dataclasses
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from peral import template as t
from peral import template_check as tc
from peral.cells import INV_1, TAP
from peral.layout import build_drawing, snap, write
from peral.template_check import TemplateError, check

ROOT = Path(__file__).resolve().parents[1]
EDGES = ("left", "bottom", "right", "top")
STEP = t.GRID
AT_AND_PAST = pytest.mark.parametrize("past", [0.0, STEP], ids=["at limit", "past limit"])
NARROW_INV = dataclasses.replace(INV_1, nmos_width=tc.ACTIV_WIDTH, pmos_width=tc.ACTIV_WIDTH)


# HELPERS

def write_drawing(drawing, folder, name=INV_1.name):
    layout = db.Layout()
    layout.dbu = t.DBU
    cell = layout.create_cell(name)
    for layer, boxes in drawing.boxes.items():
        shapes = cell.shapes(layout.layer(*t.LAYERS[layer]))
        for box in boxes:
            shapes.insert(db.DBox(*box))
    texts = cell.shapes(layout.layer(*t.LAYERS["Metal1.text"]))
    for net, (x, y) in drawing.labels:
        texts.insert(db.DText(net, x, y))
    path = Path(folder) / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def rules(drawing, folder, name=INV_1.name):
    path = write_drawing(drawing, folder, name)
    return {line.split(":")[0] for line in check(path, path.stem)}


def replace(drawing, layer, old, new):
    boxes = drawing.boxes[layer]
    boxes[boxes.index(old)] = tuple(snap(value) for value in new)


def move(drawing, layer, box, edge, to):
    """Set one edge of a drawn box."""
    values = list(box)
    values[EDGES.index(edge)] = to
    replace(drawing, layer, box, values)


def device(drawing, band):
    return next(box for box in drawing.boxes["Activ"] if box[1] >= band[0] and box[3] <= band[1])


def expect(past, failing):
    return failing if past else set()


def gate_line(drawing):
    return next(box for box in drawing.boxes["GatPoly"] if box[3] - box[1] > 1.0)


def nmos_boxes(drawing, height):
    """NMOS Activ boxes of one height, left to right."""
    return sorted(box for box in drawing.boxes["Activ"]
                  if box[1] == t.NMOS_BAND[0] and round(box[3] - box[1], 3) == height)


# REAL CELLS

@pytest.mark.parametrize("cell", [INV_1, TAP], ids=lambda cell: cell.name)
def test_generated_cell_is_clean(cell, tmp_path):
    assert check(write(cell, tmp_path), cell.name) == []
    assert check(write_drawing(build_drawing(cell), tmp_path / "plain", cell.name), cell.name) == []


# BOUNDARY, RAILS AND STRIPS

def test_width_not_whole_sites(tmp_path):
    drawing = build_drawing(TAP)
    move(drawing, "prBoundary", drawing.boxes["prBoundary"][0], "right", drawing.width + STEP)
    assert "boundary" in rules(drawing, tmp_path, TAP.name)


def test_rail_short_of_edge(tmp_path):
    drawing = build_drawing(INV_1)
    move(drawing, "Metal1", t.rail_boxes(drawing.width)["VDD"], "right", drawing.width - STEP)
    assert rules(drawing, tmp_path) == {"rail"}


def test_missing_strip_contact(tmp_path):
    drawing = build_drawing(TAP)
    drawing.boxes["Cont"].remove(t.strip_contacts(drawing.width)[-1])
    assert rules(drawing, tmp_path, TAP.name) == {"strip"}


@AT_AND_PAST
def test_psd_clear_of_ntap(past, tmp_path):
    drawing = build_drawing(INV_1)
    top = t.ntap_box(drawing.width)[1] - STEP + past
    move(drawing, "pSD", t.pmos_psd_box(drawing.width), "top", top)
    assert rules(drawing, tmp_path) == expect(past, {"strip"})


# WELL AND IMPLANT

@AT_AND_PAST
def test_nwell_encloses_ntap(past, tmp_path):
    drawing = build_drawing(TAP)
    top = t.ntap_box(drawing.width)[3] + tc.NWELL_ENCLOSE_NTAP - past
    move(drawing, "NWell", t.nwell_box(drawing.width), "top", top)
    assert rules(drawing, tmp_path, TAP.name) == expect(past, {"nwell", "NW.e"})


@AT_AND_PAST
def test_nwell_space_to_nmos(past, tmp_path):
    drawing = build_drawing(INV_1)
    bottom = device(drawing, t.NMOS_BAND)[3] + tc.NWELL_SPACE_NMOS - past
    move(drawing, "NWell", t.nwell_box(drawing.width), "bottom", bottom)
    assert rules(drawing, tmp_path) == expect(past, {"NW.d"})


@AT_AND_PAST
def test_psd_encloses_pfet_gate(past, tmp_path):
    drawing = build_drawing(INV_1)
    top = device(drawing, t.PMOS_BAND)[3] + tc.PSD_ENCLOSE_PFET - past
    move(drawing, "pSD", t.pmos_psd_box(drawing.width), "top", top)
    assert rules(drawing, tmp_path) == expect(past, {"pSD.i"})


@AT_AND_PAST
def test_psd_space_to_nfet_gate(past, tmp_path):
    drawing = build_drawing(INV_1)
    bottom = device(drawing, t.NMOS_BAND)[3] + tc.PSD_SPACE_NFET - past
    move(drawing, "pSD", t.pmos_psd_box(drawing.width), "bottom", bottom)
    assert rules(drawing, tmp_path) == expect(past, {"pSD.j"})


# The cell's pSD ends at its sides, where a row-end tap has none.
@AT_AND_PAST
def test_psd_encloses_pmos_activ_at_the_side(past, tmp_path):
    drawing = build_drawing(INV_1)
    move(drawing, "Activ", device(drawing, t.PMOS_BAND), "left", tc.PSD_ENCLOSE_PACTIV - past)
    assert rules(drawing, tmp_path) == expect(past, {"pSD.c"})


# A pSD corner diagonal to the gate corner, 0.18 across and 0.24 up, is exactly 0.30
# away. Only a euclidean measure fails it once it moves 5 nm closer.
@AT_AND_PAST
def test_psd_corner_space_to_nfet_gate(past, tmp_path):
    drawing = build_drawing(INV_1)
    gate = next(box for box in drawing.boxes["GatPoly"] if box[3] - box[1] > 1.0)
    corner_x = gate[2] + 0.18
    corner_y = device(drawing, t.NMOS_BAND)[3] + 0.24 - past
    drawing.boxes["pSD"].append((snap(corner_x), snap(corner_y), snap(corner_x + 0.31), snap(corner_y + 0.31)))
    assert rules(drawing, tmp_path) == expect(past, {"pSD.j"})


# JOGS

def test_narrow_inverter_is_clean(tmp_path):
    assert check(write(NARROW_INV, tmp_path), NARROW_INV.name) == []


@AT_AND_PAST
def test_device_activ_width(past, tmp_path):
    drawing = build_drawing(NARROW_INV)
    (channel,) = nmos_boxes(drawing, tc.ACTIV_WIDTH)
    move(drawing, "Activ", channel, "top", channel[1] + tc.ACTIV_WIDTH - past)
    assert rules(drawing, tmp_path) == expect(past, {"Act.a"})


# A bar above the contact pad, and for a notch a prong that joins them, opening toward the gate.
@AT_AND_PAST
@pytest.mark.parametrize("shape", ["space", "notch"])
def test_device_activ_space_and_notch(shape, past, tmp_path):
    drawing = build_drawing(NARROW_INV)
    pad = nmos_boxes(drawing, 0.3)[-1]
    bottom = snap(pad[3] + tc.ACTIV_SPACE - past)
    drawing.boxes["Activ"].append((pad[0], bottom, pad[2], snap(bottom + tc.ACTIV_WIDTH)))
    if shape == "notch":
        drawing.boxes["Activ"].append((snap(pad[2] - tc.ACTIV_WIDTH), pad[3], pad[2], bottom))
    assert rules(drawing, tmp_path) == expect(past, {"Act.b"})


@AT_AND_PAST
def test_gate_poly_space_to_jog(past, tmp_path):
    drawing = build_drawing(NARROW_INV)
    pad = nmos_boxes(drawing, 0.3)[-1]
    move(drawing, "Activ", pad, "left", gate_line(drawing)[2] + tc.GATE_SPACE_ACTIV - past)
    assert rules(drawing, tmp_path) == expect(past, {"Gat.d"})


def step_nmos(drawing, x):
    """The NMOS diffusion of INV_1 steps down to a contact's width at x, beyond the gate."""
    nmos = device(drawing, t.NMOS_BAND)
    replace(drawing, "Activ", nmos, (nmos[0], nmos[1], x, nmos[3]))
    drawing.boxes["Activ"].append((x, nmos[1], nmos[2], snap(nmos[1] + 0.3)))


# At the limit the step is flush with the poly edge, where the gate is still a rectangle and
# only Act.c reports the step. Past it the step lies under the gate.
@AT_AND_PAST
def test_gate_sees_one_width(past, tmp_path):
    drawing = build_drawing(INV_1)
    step_nmos(drawing, snap(gate_line(drawing)[2] - past))
    assert rules(drawing, tmp_path) == ({"Gat.f"} if past else {"Act.c"})


@AT_AND_PAST
def test_activ_beyond_a_gate_before_a_step(past, tmp_path):
    drawing = build_drawing(INV_1)
    step_nmos(drawing, snap(gate_line(drawing)[2] + tc.ACTIV_BEYOND_GATE - past))
    assert rules(drawing, tmp_path) == expect(past, {"Act.c"})


# BANDS

@AT_AND_PAST
def test_nmos_band(past, tmp_path):
    drawing = build_drawing(INV_1)
    move(drawing, "Activ", device(drawing, t.NMOS_BAND), "bottom", t.NMOS_BAND[0] - past)
    assert rules(drawing, tmp_path) == expect(past, {"band", "pSD.j"})


# The band's lower edge is also the NW.c and pSD.i limit. The gate contact in the gap is
# taken out first, because the stretched Activ would run under it and bend the gate (Gat.f).
@AT_AND_PAST
def test_pmos_band(past, tmp_path):
    drawing = build_drawing(INV_1)
    drawing.boxes["GatPoly"].remove(next(box for box in drawing.boxes["GatPoly"] if box[3] - box[1] < 1.0))
    move(drawing, "Activ", device(drawing, t.PMOS_BAND), "bottom", t.PMOS_BAND[0] - past)
    assert rules(drawing, tmp_path) == expect(past, {"band", "NW.c", "pSD.i"})


# SIDE KEEP-OUTS

@AT_AND_PAST
def test_gate_poly_keep_out(past, tmp_path):
    drawing = build_drawing(INV_1)
    tab = min(drawing.boxes["GatPoly"])
    move(drawing, "GatPoly", tab, "left", t.KEEP_OUT["GatPoly"] - past)
    assert rules(drawing, tmp_path) == expect(past, {"keep-out"})


@AT_AND_PAST
def test_metal1_keep_out(past, tmp_path):
    drawing = build_drawing(INV_1)
    pad = max(drawing.nets["Y"], key=lambda box: box[2])
    move(drawing, "Metal1", pad, "right", drawing.width - t.KEEP_OUT["Metal1"] + past)
    assert rules(drawing, tmp_path) == expect(past, {"keep-out"})


# PIN ACCESS AND ROUTING

@AT_AND_PAST
@pytest.mark.parametrize("edge", ["left", "bottom"])
@pytest.mark.parametrize("landing", [tc.VIA1_LANDING, tc.VIA1_LANDING[::-1]], ids=["upright", "flat"])
def test_pin_pad_holds_via1_landing(landing, edge, past, tmp_path):
    drawing = build_drawing(INV_1)
    x, y = dict(drawing.labels)["A"]
    across, up = (side / 2 for side in landing)
    pad = [x - across, y - up, x + across, y + up]
    pad[EDGES.index(edge)] += past
    replace(drawing, "Metal1", drawing.nets["A"][0], pad)
    assert rules(drawing, tmp_path) == expect(past, {"pin"})


def test_metal2_shape(tmp_path):
    drawing = build_drawing(INV_1)
    drawing.boxes["Metal2"].append(drawing.nets["A"][0])
    assert rules(drawing, tmp_path) == {"routing"}


# CHECKS THAT CANNOT RUN

def test_missing_file(tmp_path):
    with pytest.raises(TemplateError):
        check(tmp_path / "peral_inv_1.gds", "peral_inv_1")


@pytest.mark.parametrize("header", [b"", tc.GDS_HEADER], ids=["random", "gds header"])
def test_garbled_file(header, tmp_path):
    path = tmp_path / "peral_inv_1.gds"
    path.write_bytes(header + random.Random(1).randbytes(4096))
    with pytest.raises(TemplateError):
        check(path, "peral_inv_1")


def test_missing_cell(tmp_path):
    path = write_drawing(build_drawing(INV_1), tmp_path)
    with pytest.raises(TemplateError):
        check(path, "peral_inv_2")


def test_missing_boundary(tmp_path):
    drawing = build_drawing(INV_1)
    del drawing.boxes["prBoundary"]
    with pytest.raises(TemplateError):
        check(write_drawing(drawing, tmp_path), INV_1.name)


# COMMAND LINE

def test_command_line(tmp_path):
    clean = write_drawing(build_drawing(INV_1), tmp_path / "clean")
    faulty = build_drawing(INV_1)
    faulty.boxes["Metal2"].append(faulty.nets["A"][0])
    faulty = write_drawing(faulty, tmp_path / "faulty")

    def run(*paths):
        command = [sys.executable, "-m", "peral.template_check", *map(str, paths)]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    passed = run(clean)
    assert passed.returncode == 0
    assert passed.stdout.splitlines() == [f"{INV_1.name}: clean"]
    assert run(clean, faulty).returncode == 1
    assert run(clean, tmp_path / "missing.gds").returncode == 1
