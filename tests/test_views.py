import klayout.db as db
import pytest
from ihp import LAYER

from peral import layout, lef, schematic
from peral import template as t
from peral.cells import INV_1, TAP


@pytest.fixture(scope="module")
def inv_gds(tmp_path_factory):
    return layout.write(INV_1, tmp_path_factory.mktemp("gds"))


def subckt_line(cell):
    return next(line for line in schematic.netlist(cell).splitlines() if line.startswith(".subckt"))


# SCHEMATIC

def test_inverter_netlist():
    text = schematic.netlist(INV_1)
    assert subckt_line(INV_1) == ".subckt peral_inv_1 Y A VDD VSS"
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1" in text
    assert "MP0 Y A VDD VDD sg13_lv_pmos w=0.94u l=0.13u ng=1 m=1" in text
    assert text.count("\nM") == 2
    assert text.rstrip().endswith(".ends")


def test_tap_netlist_has_rails_only():
    assert subckt_line(TAP) == ".subckt peral_tap VDD VSS"


# LAYERS

def test_template_layers_match_the_kit_map():
    for name, key in (("Activ", "Activdrawing"), ("GatPoly", "GatPolydrawing"), ("Cont", "Contdrawing"),
                      ("Metal1", "Metal1drawing"), ("Metal1.pin", "Metal1pin"),
                      ("Metal1.text", "Metal1text"), ("pSD", "pSDdrawing"), ("NWell", "NWelldrawing"),
                      ("prBoundary", "prBoundaryboundary"), ("Via1", "Via1drawing"),
                      ("Metal2", "Metal2drawing")):
        assert t.LAYERS[name] == tuple(getattr(LAYER, key))


# LEF WRITER

def test_lef_pins_follow_the_schematic(inv_gds):
    lines = lef.macro(INV_1, inv_gds)
    pins = [line.split()[1] for line in lines if line.startswith("  PIN ")]
    assert pins == subckt_line(INV_1).split()[2:]
    text = "\n".join(lines)
    assert "PIN Y\n    DIRECTION OUTPUT ;\n    USE SIGNAL ;" in text
    assert "PIN A\n    DIRECTION INPUT ;" in text
    assert "PIN VSS\n    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;" in text
    assert "SIZE 1.44 BY 5.04 ;" in text
    assert f"SITE {t.SITE} ;" in text


def test_lef_of_a_missing_gds_fails(tmp_path):
    with pytest.raises(lef.LefError):
        lef.macro(INV_1, tmp_path / "absent.gds")


def test_lef_of_a_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "peral_inv_1.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(200)))
    with pytest.raises(lef.LefError):
        lef.macro(INV_1, garbled)


def relabel(source, target, change):
    drawing = db.Layout()
    drawing.read(str(source))
    text_layer = drawing.find_layer(*t.LAYERS["Metal1.text"])
    cell = drawing.cell(INV_1.name)
    for shape in list(cell.shapes(text_layer).each()):
        result = change(shape.text)
        if result is None:
            cell.shapes(text_layer).erase(shape)
        else:
            shape.text = result
    drawing.write(str(target))
    return target


def test_lef_with_an_unlabelled_pin_fails(inv_gds, tmp_path):
    target = relabel(inv_gds, tmp_path / "peral_inv_1.gds",
                     lambda text: None if text.string == "A" else text)
    with pytest.raises(lef.LefError, match="no labelled Metal1 for A"):
        lef.macro(INV_1, target)


def test_lef_with_two_labels_on_one_shape_fails(inv_gds, tmp_path):
    drawing = db.Layout()
    drawing.read(str(inv_gds))
    texts = drawing.cell(INV_1.name).shapes(drawing.find_layer(*t.LAYERS["Metal1.text"]))
    output = next(shape.text for shape in texts.each() if shape.text.string == "Y")

    # the A label moved onto the Y pad
    def move(text):
        return db.Text("A", output.trans) if text.string == "A" else text
    target = relabel(inv_gds, tmp_path / "peral_inv_1.gds", move)
    with pytest.raises(lef.LefError, match="short"):
        lef.macro(INV_1, target)


def test_site_lef():
    text = lef.site_lef()
    assert "SITE PeralSite" in text
    assert "SIZE 0.48 BY 5.04 ;" in text
    assert "SYMMETRY Y ;" in text
