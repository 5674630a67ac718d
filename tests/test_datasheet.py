import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from peral import datasheet, liberty
from peral.cells import CELLS, Cell
from peral.datasheet import DatasheetError, significant

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build"
CASES = ROOT / "tests" / "cases"
NAMES = ("peral_inv_1", "peral_dlhq_1", "peral_a22oi_1")
FIGURE_KEYS = ("tpd_ps", "tr_ps", "tf_ps", "power_uw", "leakage_pw")
LAYER_NUMBERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
                 "NWell": (31, 0), "pSD": (14, 0)}


# HELPERS

def view_copies(tmp_path, names):
    """A private copy of the build views of some cells and both Liberty files, free to be broken."""
    paths = {key: tmp_path / key for key in ("gds", "lef", "lib", "bench")}
    for path in paths.values():
        path.mkdir()
    for name in names:
        shutil.copy(BUILD / "gds" / f"{name}.gds", paths["gds"])
        shutil.copy(BUILD / "lef" / f"{name}.lef", paths["lef"])
    for corner in ("tt", "ss"):
        shutil.copy(BUILD / "lib" / f"peral_{corner}.lib", paths["lib"])
    return paths


@pytest.fixture
def folders(tmp_path):
    """The views of the first cells and the bench cases."""
    paths = view_copies(tmp_path, NAMES)
    shutil.copy(CASES / "datasheet_inv_1.json", paths["bench"] / "peral_inv_1.json")
    shutil.copy(CASES / "datasheet_dlhq_1.json", paths["bench"] / "peral_dlhq_1.json")
    return paths


def write(folders, name, out):
    return datasheet.write(name, out, **{key: str(path) for key, path in folders.items()})


def fails(folders, name, message, tmp_path):
    out = tmp_path / "out"
    with pytest.raises(DatasheetError, match=message):
        write(folders, name, out)
    assert not out.exists() or not any(out.iterdir())


def table(text, heading):
    """Header and rows of the first Markdown table after a heading, as lists of cell texts."""
    lines = text.split(heading, 1)[1].splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("|"))
    block = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        block.append([cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]])
    return block[0], block[2:]


def liberty_capacitance(path, cell, pin):
    text = path.read_text()
    block = text[text.index(f"cell ({cell})"):]
    match = re.search(rf"pin \({pin}\) \{{\s*direction : \"input\";\s*capacitance : ([0-9.eE+-]+);", block)
    return float(match.group(1))


def edit_inverter(path, old, new, after="cell (peral_inv_1)"):
    """Replace the first old text that follows a marker inside the inverter's cell group."""
    text = path.read_text()
    at = text.index(old, text.index(after, text.index("cell (peral_inv_1)")))
    path.write_text(text[:at] + new + text[at + len(old):])


def edit_bench(folders, name, change):
    path = folders["bench"] / f"{name}.json"
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def svg_groups(text):
    pattern = re.compile(r'<g id="(\w+)"[^>]*>\n(.*?)</g>', re.DOTALL)
    return {match.group(1): match.group(2) for match in pattern.finditer(text)}


def path_points(element):
    rings = re.search(r'd="([^"]*)"', element).group(1).split(" Z")
    return [[tuple(int(value) for value in point.split(","))
             for point in re.findall(r"-?\d+,-?\d+", ring)] for ring in rings if ring.strip()]


def close(text, value, digits=4):
    return abs(float(text) - value) <= abs(value) * 10 ** (1 - digits)


# PAGE

def test_inverter_page(folders, tmp_path):
    page = write(folders, "peral_inv_1", tmp_path / "out")
    text = page.read_text()
    bench = json.loads((CASES / "datasheet_inv_1.json").read_text())

    assert text.startswith("# peral_inv_1\n\nperal_inv_1 is an inverter")
    assert "| Function | `Y = !A` |" in text
    assert "| Nearest kit cell | sg13g2_inv_1 |" in text
    assert "| Size | 1.44 by 5.04 um |" in text
    assert "| Area | 7.258 um2 |" in text
    assert "| Sites | 3 |" in text
    assert "![layout](peral_inv_1.svg)" in text
    assert (tmp_path / "out" / "peral_inv_1.svg").is_file()

    header, rows = table(text, "## Pins")
    assert header == ["Pin", "Direction", "tt (1.2 V, 25 C)", "ss (1.08 V, 125 C)"]
    pins = {row[0]: row[1:] for row in rows}
    assert list(pins) == ["A", "Y", "VDD", "VSS"]
    assert pins["A"][0] == "input"
    for column, corner in ((1, "tt"), (2, "ss")):
        picofarads = liberty_capacitance(folders["lib"] / f"peral_{corner}.lib", "peral_inv_1", "A")
        assert close(pins["A"][column], picofarads * 1000)
    assert pins["Y"] == ["output", "", ""]
    assert pins["VDD"][0] == "power" and pins["VSS"][0] == "ground"

    header, rows = table(text, "## Bench figures")
    assert header == ["Figure", "Corner", "peral_inv_1", "sg13g2_inv_1", "Ratio"]
    assert len(rows) == 2 * len(FIGURE_KEYS)
    labels = {"tt": "tt (1.2 V, 25 C)", "ss": "ss (1.08 V, 125 C)"}
    for number, row in enumerate(rows):
        key, corner = FIGURE_KEYS[number // 2], ("tt", "ss")[number % 2]
        figures = bench["corners"][corner]
        assert row[1] == labels[corner]
        assert close(row[2], figures[key]) and close(row[3], figures[f"kit_{key}"])
        assert close(row[4], figures[key] / figures[f"kit_{key}"])
    assert "| Propagation delay tpd, worst arc (ps) | tt (1.2 V, 25 C) | 30.10 | 25.00 | 1.204 |" in text
    assert "six states" not in text

    assert "`make bench`" in text
    assert f"{folders['lib'] / 'peral_tt.lib'} and {folders['lib'] / 'peral_ss.lib'}" in text


def test_latch_page_carries_six_state_leakage(folders, tmp_path):
    text = write(folders, "peral_dlhq_1", tmp_path / "out").read_text()
    assert "| Function | Q follows D while GATE is high, and holds while GATE is low |" in text
    assert ("Standby leakage is the mean of the four hold states. The mean of all six states is 97.30 pW at "
            "tt (1.2 V, 25 C) and 3385 pW at ss (1.08 V, 125 C), against 655.0 and 16050 pW for sg13g2_dlhq_1."
            in text)
    _, rows = table(text, "## Pins")
    assert [row[:2] for row in rows] == [["D", "input"], ["GATE", "input"], ["Q", "output"],
                                         ["VDD", "power"], ["VSS", "ground"]]


def test_bar_in_a_function_stays_in_its_cell(folders, tmp_path):
    bench = json.loads((CASES / "datasheet_inv_1.json").read_text())
    bench.update(cell="peral_a22oi_1", kit="sg13g2_a22oi_1")
    (folders["bench"] / "peral_a22oi_1.json").write_text(json.dumps(bench))
    text = write(folders, "peral_a22oi_1", tmp_path / "out").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| Function"))
    assert len(re.split(r"(?<!\\)\|", row)) == 4


def test_page_is_the_same_on_a_rebuild(folders, tmp_path):
    first = write(folders, "peral_dlhq_1", tmp_path / "first").read_bytes()
    second = write(folders, "peral_dlhq_1", tmp_path / "second").read_bytes()
    assert first == second


@pytest.mark.parametrize("value, text", [
    (30.1, "30.10"), (0.231, "0.2310"), (1830.0, "1830"), (123456.0, "123500"),
    (9.9996, "10.00"), (9.9994, "9.999"), (0.00012346, "0.0001235"), (0.0, "0"), (-46.21, "-46.21"),
])
def test_significant(value, text):
    assert significant(value) == text


def test_writer_covers_every_cell():
    assert sorted(datasheet.datasheet_cells()) == sorted(CELLS)


def test_every_cell_ships_a_datasheet():
    committed = ROOT / "doc" / "datasheets"
    for name in CELLS:
        assert (committed / f"{name}.md").is_file() and (committed / f"{name}.svg").is_file(), name


# LAYOUT PICTURE

def test_picture_is_identical_across_processes(folders, tmp_path):
    pictures = []
    for seed in ("1", "2"):
        out = tmp_path / f"out{seed}"
        command = [sys.executable, "-m", "peral.datasheet", "peral_inv_1", "peral_dlhq_1", "--out", str(out)]
        command += [f"--{key}={path}" for key, path in folders.items()]
        environment = dict(os.environ, PYTHONHASHSEED=seed, PYTHONPATH=str(ROOT))
        subprocess.run(command, check=True, cwd=ROOT, env=environment, capture_output=True)
        pictures.append([(out / f"{name}.svg").read_bytes() for name in ("peral_inv_1", "peral_dlhq_1")])
    assert pictures[0] == pictures[1]


@pytest.mark.parametrize("name", ["peral_inv_1", "peral_dlhq_1", "peral_tap", "peral_tiehl", "peral_fill_1"])
def test_picture_holds_every_drawn_layer(name):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    groups = svg_groups(datasheet.svg(BUILD / "gds" / f"{name}.gds"))
    for layer, (number, datatype) in LAYER_NUMBERS.items():
        index = layout.find_layer(number, datatype)
        merged = 0 if index is None else db.Region(top.begin_shapes_rec(index)).merged().count()
        assert groups.get(layer, "").count("<path") == merged, layer
    if name in ("peral_tap", "peral_fill_1"):
        assert "GatPoly" not in groups


def test_inverter_metal1_is_four_shapes():
    # one merged Metal1 shape for each of A, Y, VDD and VSS
    groups = svg_groups(datasheet.svg(BUILD / "gds" / "peral_inv_1.gds"))
    assert groups["Metal1"].count("<path") == 4
    assert groups["GatPoly"].count("<path") == 1


def test_a_known_shape_is_flipped_in_place():
    # pin A of the inverter, from the three Metal1 rectangles in its LEF
    expected = {(755, 2240), (915, 2240), (915, 2340), (1330, 2340), (1330, 2700), (1070, 2700),
                (1070, 2500), (755, 2500)}
    text = datasheet.svg(BUILD / "gds" / "peral_inv_1.gds")
    elements = re.findall(r"<path [^>]*/>", svg_groups(text)["Metal1"])
    found = [rings for rings in map(path_points, elements)
             if len(rings) == 1 and {(x, -y) for x, y in rings[0]} == expected]
    assert len(found) == 1 and len(found[0][0]) == len(expected)
    assert '<text x="1200" y="-2520">A</text>' in text
    assert re.search(r'viewBox="-?\d+ -?\d+ \d+ \d+"', text)
    assert 'width="400"' in text


def test_picture_has_a_legend_entry_for_each_layer():
    text = datasheet.svg(BUILD / "gds" / "peral_inv_1.gds")
    legend = svg_groups(text)["legend"]
    names = ["NWell", "pSD", "Activ", "GatPoly", "Metal1", "Cont", "prBoundary"]
    assert re.findall(r">(\w+)</text>", legend) == names


# MISSING OR GARBLED INPUT

def test_missing_gds_fails(folders, tmp_path):
    (folders["gds"] / "peral_inv_1.gds").unlink()
    fails(folders, "peral_inv_1", "no GDS", tmp_path)


def test_garbled_gds_fails(folders, tmp_path):
    (folders["gds"] / "peral_inv_1.gds").write_bytes(b"\x00\x06\x00\x02garbled" * 8)
    fails(folders, "peral_inv_1", "unreadable GDS", tmp_path)


def test_gds_without_drawing_layers_fails(folders, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("peral_inv_1").shapes(layout.layer(99, 0)).insert(db.Box(0, 0, 1440, 5040))
    layout.write(str(folders["gds"] / "peral_inv_1.gds"))
    fails(folders, "peral_inv_1", "none of the drawing layers", tmp_path)


def test_gds_with_two_top_cells_fails(folders, tmp_path):
    layout = db.Layout()
    layout.read(str(folders["gds"] / "peral_inv_1.gds"))
    layout.create_cell("stray").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(folders["gds"] / "peral_inv_1.gds"))
    fails(folders, "peral_inv_1", "2 top cells", tmp_path)


def test_gds_on_another_grid_fails(folders, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.0005
    layout.create_cell("peral_inv_1").shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 2880, 10080))
    layout.write(str(folders["gds"] / "peral_inv_1.gds"))
    fails(folders, "peral_inv_1", "database unit", tmp_path)


def test_missing_lef_fails(folders, tmp_path):
    (folders["lef"] / "peral_inv_1.lef").unlink()
    fails(folders, "peral_inv_1", "no LEF", tmp_path)


@pytest.mark.parametrize("line, message", [
    ("", "no SIZE line"),
    ("  SIZE 1.44 BY five ;", "unreadable SIZE"),
    ("  SIZE 0 BY 5.04 ;", "not a cell"),
    ("  SIZE 1.440002 BY 5.04 ;", "not a whole number"),
])
def test_bad_lef_size_fails(folders, tmp_path, line, message):
    path = folders["lef"] / "peral_inv_1.lef"
    path.write_text(path.read_text().replace("  SIZE 1.44 BY 5.04 ;", line))
    fails(folders, "peral_inv_1", message, tmp_path)


def test_lef_width_just_inside_the_site_grid_passes(folders, tmp_path):
    path = folders["lef"] / "peral_inv_1.lef"
    path.write_text(path.read_text().replace("SIZE 1.44 BY", "SIZE 1.4400005 BY"))
    assert "| Sites | 3 |" in write(folders, "peral_inv_1", tmp_path / "out").read_text()


def test_missing_liberty_fails(folders, tmp_path):
    (folders["lib"] / "peral_ss.lib").unlink()
    fails(folders, "peral_inv_1", "no Liberty file", tmp_path)


@pytest.mark.parametrize("cut, message", [
    ('      function : "!', "unreadable Liberty near"),
    ("    pin (A) {", "Liberty ends early"),
])
def test_unreadable_liberty_fails(folders, tmp_path, cut, message):
    path = folders["lib"] / "peral_tt.lib"
    text = path.read_text()
    path.write_text(text[:text.index(cut, text.index("cell (peral_inv_1)")) + len(cut)])
    fails(folders, "peral_inv_1", f"peral_tt.lib: {message}", tmp_path)


@pytest.mark.parametrize("corner, after, old, new, message", [
    ("ss", "pin (A)", "      capacitance : ", "      max_capacitance_note : ", "pin A has no capacitance"),
    ("tt", "pin (A)", "      capacitance : 0.", "      capacitance : x0.", "is not a number"),
    ("tt", "pin (A)", "      capacitance : 0.", "      capacitance : -0.", "is not positive"),
    ("tt", "pin (A)", 'direction : "input"', 'direction : "output"', "pin A is output"),
    ("ss", "pin (A)", "pin (A)", "pin (B)", "has pins"),
    ("tt", "cell", "cell (peral_inv_1)", "cell (peral_inv_2)", "0 cell groups"),
])
def test_garbled_liberty_pin_fails(folders, tmp_path, corner, after, old, new, message):
    edit_inverter(folders["lib"] / f"peral_{corner}.lib", old, new, after)
    fails(folders, "peral_inv_1", message, tmp_path)


def test_liberty_in_other_units_fails(folders, tmp_path):
    path = folders["lib"] / "peral_tt.lib"
    path.write_text(path.read_text().replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"))
    fails(folders, "peral_inv_1", "not 1 pF", tmp_path)


@pytest.mark.parametrize("voltage, passes", [("1.200002", False), ("1.2000005", True)])
def test_liberty_of_another_condition(folders, tmp_path, voltage, passes):
    path = folders["lib"] / "peral_tt.lib"
    path.write_text(path.read_text().replace("nom_voltage : 1.2;", f"nom_voltage : {voltage};"))
    if passes:
        write(folders, "peral_inv_1", tmp_path / "out")
    else:
        fails(folders, "peral_inv_1", "nom_voltage is 1.2", tmp_path)


def test_liberty_of_another_temperature_fails(folders, tmp_path):
    path = folders["lib"] / "peral_ss.lib"
    path.write_text(path.read_text().replace("nom_temperature : 125;", "nom_temperature : 25;"))
    fails(folders, "peral_inv_1", "nom_temperature is 25", tmp_path)


def test_missing_bench_fails(folders, tmp_path):
    (folders["bench"] / "peral_inv_1.json").unlink()
    fails(folders, "peral_inv_1", "no bench results", tmp_path)


def test_unreadable_bench_fails(folders, tmp_path):
    (folders["bench"] / "peral_inv_1.json").write_text('{"cell": "peral_inv_1", ')
    fails(folders, "peral_inv_1", "unreadable JSON", tmp_path)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_bench_missing_a_corner_fails(folders, tmp_path, corner):
    edit_bench(folders, "peral_inv_1", lambda data: data["corners"].pop(corner))
    fails(folders, "peral_inv_1", f"corner {corner}: missing", tmp_path)


@pytest.mark.parametrize("key", ["vdd", "temp"] + [prefix + key for key in FIGURE_KEYS for prefix in ("", "kit_")])
def test_bench_missing_a_figure_fails(folders, tmp_path, key):
    edit_bench(folders, "peral_inv_1", lambda data: data["corners"]["ss"].pop(key))
    fails(folders, "peral_inv_1", f"corner ss: no {key}$", tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("tpd_ps", "30.1", "not a number"),
    ("tr_ps", None, "not a number"),
    ("power_uw", True, "not a number"),
    ("kit_tpd_ps", 0.0, "not positive"),
    ("leakage_pw", -46.2, "not positive"),
])
def test_bench_garbled_figure_fails(folders, tmp_path, key, value, message):
    edit_bench(folders, "peral_inv_1", lambda data: data["corners"]["tt"].update({key: value}))
    fails(folders, "peral_inv_1", f"{key} is .*{message}", tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("cell", "peral_dlhq_1", "bench of 'peral_dlhq_1'"),
    ("kit", "", "no kit"),
    ("command", None, "no command"),
    ("corners", [], "no corners"),
])
def test_bench_garbled_header_fails(folders, tmp_path, key, value, message):
    edit_bench(folders, "peral_inv_1", lambda data: data.update({key: value}))
    fails(folders, "peral_inv_1", message, tmp_path)


@pytest.mark.parametrize("key", ["leakage_all_pw", "kit_leakage_all_pw"])
def test_latch_bench_without_six_state_leakage_fails(folders, tmp_path, key):
    edit_bench(folders, "peral_dlhq_1", lambda data: data["corners"]["tt"].pop(key))
    fails(folders, "peral_dlhq_1", f"corner tt: no {key}", tmp_path)


def test_unknown_cell_gets_no_page(folders, tmp_path):
    fails(folders, "peral_nand9_1", "no such cell", tmp_path)


def test_cell_of_devices_without_logic_gets_no_page(folders, tmp_path, monkeypatch):
    stages = CELLS["peral_tiehl"].stages
    monkeypatch.setitem(datasheet.CELLS, "peral_stages_1", Cell("peral_stages_1", outputs=("HI", "LO"), stages=stages))
    fails(folders, "peral_stages_1", "devices but no function, latch or tie levels", tmp_path)
    assert "peral_stages_1" not in datasheet.datasheet_cells()


def test_command_line_writes_the_good_cells_and_exits_non_zero(folders, tmp_path, capsys):
    (folders["bench"] / "peral_dlhq_1.json").unlink()
    out = tmp_path / "out"
    arguments = ["peral_inv_1", "peral_dlhq_1", "--out", str(out)]
    arguments += [f"--{key}={path}" for key, path in folders.items()]
    with pytest.raises(SystemExit) as stop:
        datasheet.main(arguments)
    assert stop.value.code and "peral_dlhq_1" in str(stop.value.code)
    assert "no bench results" in capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == ["peral_inv_1.md", "peral_inv_1.svg"]


# TIE CELL

TIE = "peral_tiehl"
TIE_KEYS = ("hi_pct", "lo_pct", "leakage_pw")


@pytest.fixture
def tie_folders(tmp_path):
    """The tie cell's views, with a Liberty of that cell alone written for each corner."""
    paths = {key: tmp_path / key for key in ("gds", "lef", "lib", "bench")}
    for path in paths.values():
        path.mkdir()
    shutil.copy(BUILD / "gds" / f"{TIE}.gds", paths["gds"])
    shutil.copy(BUILD / "lef" / f"{TIE}.lef", paths["lef"])
    shutil.copy(CASES / "datasheet_tiehl.json", paths["bench"] / f"{TIE}.json")
    for corner, vdd, temp, power in (("tt", 1.2, 25.0, 9.55), ("ss", 1.08, 125.0, 2.08)):
        data = {"cell": TIE, "corner": corner, "vdd": vdd, "temp": temp, "levels": {"HI": 1, "LO": 0},
                "leakage": [{"state": {}, "power": power}]}
        text = liberty.library(corner, [data], {TIE: paths["lef"] / f"{TIE}.lef"})
        (paths["lib"] / f"peral_{corner}.lib").write_text(text)
    return paths


def test_tie_page(tie_folders, tmp_path):
    text = write(tie_folders, TIE, tmp_path / "out").read_text()
    bench = json.loads((CASES / "datasheet_tiehl.json").read_text())

    assert text.startswith("# peral_tiehl\n\nperal_tiehl is a tie cell with a high output HI and a low output LO")
    assert "| Function | `HI = 1`, `LO = 0` |" in text
    assert "| Nearest kit cells | sg13g2_tiehi and sg13g2_tielo |" in text
    assert "| Size | 1.92 by 5.04 um |" in text
    assert "| Area | 9.677 um2 |" in text
    assert "| Sites | 4 |" in text
    assert (tmp_path / "out" / "peral_tiehl.svg").is_file()

    header, rows = table(text, "## Pins")
    assert header == ["Pin", "Direction"]
    assert rows == [["HI", "output"], ["LO", "output"], ["VDD", "power"], ["VSS", "ground"]]

    header, rows = table(text, "## Bench figures")
    assert header == ["Figure", "Corner", "peral_tiehl", "sg13g2_tiehi and sg13g2_tielo"]
    assert len(rows) == 2 * len(TIE_KEYS)
    for number, row in enumerate(rows):
        key, corner = TIE_KEYS[number // 2], ("tt", "ss")[number % 2]
        figures = bench["corners"][corner]
        assert close(row[2], figures[key]) and close(row[3], figures[f"kit_{key}"])
    assert "| HI with 1 uA drawn from it (% of VDD) | tt (1.2 V, 25 C) | 99.52 | 99.86 |" in text
    assert "| LO with 1 uA driven into it (% of VDD) | ss (1.08 V, 125 C) | 0.3601 | 0.1142 |" in text

    assert ("Our leakage is 0.08884 times the pair's at tt (1.2 V, 25 C) and 0.08624 times at ss (1.08 V, 125 C)."
            in text)
    assert "with HI at 99.95 % of VDD or more and LO at 0.004700 % or less at both corners" in text
    assert "`make bench`" in text


def test_tie_page_is_the_same_on_a_rebuild(tie_folders, tmp_path):
    first = write(tie_folders, TIE, tmp_path / "first").read_bytes()
    assert write(tie_folders, TIE, tmp_path / "second").read_bytes() == first


@pytest.mark.parametrize("key", [prefix + key for key in TIE_KEYS for prefix in ("", "kit_")]
                         + ["start_hi_pct", "start_lo_pct"])
def test_tie_bench_missing_a_figure_fails(tie_folders, tmp_path, key):
    edit_bench(tie_folders, TIE, lambda data: data["corners"]["ss"].pop(key))
    fails(tie_folders, TIE, f"corner ss: no {key}$", tmp_path)


@pytest.mark.parametrize("key, value, message", [
    ("hi_pct", "99.5", "not a number"),
    ("kit_lo_pct", None, "not a number"),
    ("leakage_pw", 0.0, "not positive"),
    ("start_hi_pct", -1.0, "not positive"),
    ("start_lo_pct", float("nan"), "not a number"),
])
def test_tie_bench_garbled_figure_fails(tie_folders, tmp_path, key, value, message):
    edit_bench(tie_folders, TIE, lambda data: data["corners"]["tt"].update({key: value}))
    fails(tie_folders, TIE, f"{key} is .*{message}", tmp_path)


def test_tie_final_low_level_may_be_zero(tie_folders, tmp_path):
    edit_bench(tie_folders, TIE, lambda data: [figures.update(start_lo_pct=0.0)
                                               for figures in data["corners"].values()])
    assert "LO at 0 % or less" in write(tie_folders, TIE, tmp_path / "out").read_text()


@pytest.mark.parametrize("kit", ["sg13g2_tiehi", ["sg13g2_tiehi"], ["sg13g2_tiehi", ""], None],
                         ids=["one name", "list of one", "empty name", "none"])
def test_tie_bench_without_the_kit_pair_fails(tie_folders, tmp_path, kit):
    edit_bench(tie_folders, TIE, lambda data: data.update(kit=kit))
    fails(tie_folders, TIE, "no kit", tmp_path)


def test_tie_liberty_without_the_cell_fails(tie_folders, tmp_path):
    path = tie_folders["lib"] / "peral_ss.lib"
    path.write_text(path.read_text().replace("cell (peral_tiehl)", "cell (peral_tiehl_2)"))
    fails(tie_folders, TIE, "0 cell groups for peral_tiehl", tmp_path)


def test_tie_liberty_with_an_input_pin_fails(tie_folders, tmp_path):
    path = tie_folders["lib"] / "peral_tt.lib"
    path.write_text(path.read_text().replace('pin (LO) {\n      direction : "output";',
                                             'pin (LO) {\n      direction : "input";'))
    fails(tie_folders, TIE, "pin LO is input, not output", tmp_path)


@pytest.mark.parametrize("old, new", [("PIN LO", "PIN LOW"), ("  PIN HI\n", "  PIN HI\n  PIN A\n")],
                         ids=["renamed", "extra"])
def test_tie_lef_of_other_pins_fails(tie_folders, tmp_path, old, new):
    path = tie_folders["lef"] / f"{TIE}.lef"
    path.write_text(path.read_text().replace(old, new, 1))
    fails(tie_folders, TIE, "pins .* not HI LO VDD VSS", tmp_path)


def test_missing_tie_bench_fails(tie_folders, tmp_path):
    (tie_folders["bench"] / f"{TIE}.json").unlink()
    fails(tie_folders, TIE, "no bench results", tmp_path)


# FILLER AND TAP

FILL = "peral_fill_1"
TAP = "peral_tap"


def deviceless_folders(tmp_path, name):
    """GDS and LEF of one cell alone, with no Liberty and no bench."""
    paths = {key: tmp_path / key for key in ("gds", "lef", "lib", "bench")}
    for path in paths.values():
        path.mkdir()
    shutil.copy(BUILD / "gds" / f"{name}.gds", paths["gds"])
    shutil.copy(BUILD / "lef" / f"{name}.lef", paths["lef"])
    return paths


@pytest.fixture
def fill_folders(tmp_path):
    return deviceless_folders(tmp_path, FILL)


@pytest.fixture
def tap_folders(tmp_path):
    return deviceless_folders(tmp_path, TAP)


def test_filler_page(fill_folders, tmp_path):
    text = write(fill_folders, FILL, tmp_path / "out").read_text()
    assert text.startswith("# peral_fill_1\n\nperal_fill_1 is a filler with no device")
    assert "| Size | 0.48 by 5.04 um |" in text
    assert "| Area | 2.419 um2 |" in text
    assert "| Sites | 1 |" in text
    assert "Function" not in text and "## Bench figures" not in text
    header, rows = table(text, "## Pins")
    assert header == ["Pin", "Direction"]
    assert rows == [["VDD", "power"], ["VSS", "ground"]]
    assert (tmp_path / "out" / "peral_fill_1.svg").is_file()


def test_filler_lef_with_a_signal_pin_fails(fill_folders, tmp_path):
    path = fill_folders["lef"] / f"{FILL}.lef"
    text = path.read_text()
    path.write_text(text.replace("  PIN VDD\n", "  PIN A\n    DIRECTION INPUT ;\n  END A\n  PIN VDD\n", 1))
    fails(fill_folders, FILL, "pins A VDD VSS, not VDD VSS", tmp_path)


def test_filler_lef_without_pins_fails(fill_folders, tmp_path):
    path = fill_folders["lef"] / f"{FILL}.lef"
    path.write_text(re.sub(r"  PIN .*?  END VSS\n", "", path.read_text(), flags=re.DOTALL))
    fails(fill_folders, FILL, "pins none, not VDD VSS", tmp_path)


def test_filler_without_gds_fails(fill_folders, tmp_path):
    (fill_folders["gds"] / f"{FILL}.gds").unlink()
    fails(fill_folders, FILL, "no GDS", tmp_path)


def test_tap_page(tap_folders, tmp_path):
    text = write(tap_folders, TAP, tmp_path / "out").read_text()
    assert text.startswith("# peral_tap\n\nperal_tap is a row-end tap with no device")
    assert "both ends of every row" in text and "tie the NWell to VDD and the substrate to VSS" in text
    assert "filler" not in text and "gap in a row" not in text
    assert "| Size | 0.48 by 5.04 um |" in text
    assert "| Sites | 1 |" in text
    assert "Function" not in text and "## Bench figures" not in text
    header, rows = table(text, "## Pins")
    assert header == ["Pin", "Direction"]
    assert rows == [["VDD", "power"], ["VSS", "ground"]]
    assert f"read from {tap_folders['lef'] / 'peral_tap.lef'}." in text
    assert (tmp_path / "out" / "peral_tap.svg").is_file()


def test_tap_lef_with_a_signal_pin_fails(tap_folders, tmp_path):
    path = tap_folders["lef"] / f"{TAP}.lef"
    path.write_text(path.read_text().replace("  PIN VDD\n", "  PIN A\n    DIRECTION INPUT ;\n  END A\n  PIN VDD\n", 1))
    fails(tap_folders, TAP, "pins A VDD VSS, not VDD VSS", tmp_path)


def test_tap_without_lef_fails(tap_folders, tmp_path):
    (tap_folders["lef"] / f"{TAP}.lef").unlink()
    fails(tap_folders, TAP, "no LEF", tmp_path)


def test_tap_without_gds_fails(tap_folders, tmp_path):
    (tap_folders["gds"] / f"{TAP}.gds").unlink()
    fails(tap_folders, TAP, "no GDS", tmp_path)


# LINE CELLS

LINE_CELLS = ("peral_pchg_1", "peral_rom4_5")


@pytest.fixture
def line_folders(tmp_path):
    paths = view_copies(tmp_path, LINE_CELLS)
    assert (BUILD / "bench" / "rom_line.json").is_file(), "make bench writes the line bench's record first"
    shutil.copy(BUILD / "bench" / "rom_line.json", paths["bench"])
    return paths


def line_attribute(path, cell, pin, name):
    text = path.read_text()
    block = text[text.index(f"cell ({cell})"):]
    block = block[block.index(f"pin ({pin})"):]
    return float(re.search(rf"{name} : ([0-9.eE+-]+);", block).group(1))


def test_line_end_page_reads_the_liberty(line_folders, tmp_path):
    text = write(line_folders, "peral_pchg_1", tmp_path / "out").read_text()
    _, rows = table(text, "## Pins")
    line = next(row for row in rows if row[0] == "LINE")
    assert line[1] == "inout"
    for corner, value in zip(("tt", "ss"), line[2:]):
        assert close(value, line_attribute(line_folders["lib"] / f"peral_{corner}.lib", "peral_pchg_1", "LINE",
                                           "capacitance") * 1000)
    _, rows = table(text, "## Liberty figures")
    limit = next(row for row in rows if row[0].startswith("LINE max capacitance"))
    assert limit[1:] == ["10.00", "10.00"]
    record = json.loads((line_folders["bench"] / "rom_line.json").read_text())
    _, rows = table(text, "## Line bench")
    power = next(row for row in rows if row[0].startswith("Power") and row[1].startswith("ss"))
    assert close(power[2], record["corners"]["ss"]["power_uw"])
    assert close(power[4], record["corners"]["ss"]["power_uw"] / record["corners"]["ss"]["kit_power_uw"])


def test_rom_page_gives_each_bit_line_its_capacitance(line_folders, tmp_path):
    text = write(line_folders, "peral_rom4_5", tmp_path / "out").read_text()
    _, rows = table(text, "## Pins")
    assert [row[:2] for row in rows] == [["BL0", "output"], ["BL2", "output"], ["WL", "input"],
                                         ["VDD", "power"], ["VSS", "ground"]]
    assert close(rows[0][3], line_attribute(line_folders["lib"] / "peral_ss.lib", "peral_rom4_5", "BL0",
                                            "capacitance") * 1000)


def test_line_cell_without_the_line_bench_fails(line_folders, tmp_path):
    (line_folders["bench"] / "rom_line.json").unlink()
    fails(line_folders, "peral_pchg_1", "no line bench results", tmp_path)


def test_line_bench_record_without_a_figure_fails(line_folders, tmp_path):
    path = line_folders["bench"] / "rom_line.json"
    data = json.loads(path.read_text())
    del data["corners"]["tt"]["kit_power_uw"]
    path.write_text(json.dumps(data))
    fails(line_folders, "peral_rom4_5", "no kit_power_uw", tmp_path)


def test_line_without_its_limit_fails(line_folders, tmp_path):
    path = line_folders["lib"] / "peral_ss.lib"
    text = path.read_text()
    at = text.index("max_capacitance : 0.01;", text.index("cell (peral_pchg_1)"))
    path.write_text(text[:at] + text[at + len("max_capacitance : 0.01;"):])
    fails(line_folders, "peral_pchg_1", "no readable max_capacitance", tmp_path)
