import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "build" / "block"
DATABASE = BLOCK / "regfile.odb"
NETLIST = BLOCK / "regfile_synth.v"
BENCHES = [BLOCK / "bench_tt", BLOCK / "bench_ss"]
REPORT = ROOT / "block" / "regfile" / "report.py"
VARIANT = ROOT / "tests" / "cases" / "regfile_odb_variant.py"
BENCH_FILES = ("figures.json", "leakage/leakage.json", "timing/timing.log")

LIBRARY = ("peral_inv_1", "peral_dlhq_1", "peral_a22oi_1", "peral_tap", "peral_inv_4", "peral_buf_4", "peral_tiehl",
           "peral_fill_1", "peral_dlclkp_1", "peral_a222oi_1", "peral_cmp_1")   # the cells that the block uses
PORTS = {"CLK": ("input", 1), "WE": ("input", 1), "WADDR": ("input", 2), "WDATA": ("input", 4),
         "RADDR": ("input", 2), "RDATA": ("output", 4), "SKEY": ("input", 4), "MATCH": ("output", 4)}


# RUNS

def run(script, *arguments):
    assert shutil.which("openroad"), "openroad is needed for this test"
    return subprocess.run(["openroad", "-python", "-exit", str(script), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def report(database, out, benches=BENCHES, netlist=NETLIST, script=REPORT):
    return run(script, database, netlist, out, *benches)


def refused(result, out):
    return result.returncode != 0 and not Path(out).exists()


def variant(folder, *steps):
    """A copy of the routed database with instances or ports removed or unplaced."""
    assert DATABASE.is_file(), "make block writes the routed database first"
    out = folder / "variant.odb"
    result = run(VARIANT, DATABASE, out, *steps)
    assert result.returncode == 0 and out.is_file(), result.stdout + result.stderr
    return out


def bench_copies(folder):
    """The files of the bench folders that the report reads, copied so that a test can change them."""
    copies = []
    for source in BENCHES:
        target = folder / source.name
        for name in BENCH_FILES:
            assert (source / name).is_file(), f"make block writes {source / name} first"
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source / name, target / name)
        copies.append(target)
    return copies


def project_copy(folder):
    """The report with its own SDC and list of open items, for tests that change them."""
    for name in ("block/regfile/report.py", "block/regfile/regfile.sdc", "signoff/pending"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, folder / name)
    (folder / "peral").symlink_to(ROOT / "peral")
    return folder / "block" / "regfile" / "report.py"


def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data, indent=1) + "\n")


# DOCUMENT

def value(text, label):
    match = re.search(rf"^\| {re.escape(label)} \| ([^|]+) \|", text, re.MULTILINE)
    assert match, label
    return match.group(1).strip()


def row(text, first):
    match = re.search(rf"^\| {re.escape(first)} \| (.+) \|$", text, re.MULTILINE)
    assert match, first
    return [cell.strip() for cell in match.group(1).split(" | ")]


def section(text, heading):
    match = re.search(rf"^## {heading}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    assert match, heading
    return match.group(1)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    assert DATABASE.is_file(), "make block writes the routed database first"
    out = tmp_path_factory.mktemp("report") / "regfile.md"
    result = report(DATABASE, out)
    assert result.returncode == 0, result.stdout + result.stderr
    return out.read_text()


def test_ports_are_the_blocks(written):
    for name, (direction, width) in PORTS.items():
        assert row(written, name)[:2] == [direction, str(width)], name


def test_every_library_cell_has_a_job_and_a_count(written):
    rtl = (ROOT / "block" / "regfile" / "regfile.v").read_text()
    table = section(written, "Layout")
    for cell in LIBRARY:
        job, instances, additions, _ = row(table, cell)
        assert job and int(instances) > 0, cell
        assert int(additions) == int(instances) - len(re.findall(rf"^\s*{cell} ", rtl, re.MULTILINE)), cell


def test_cell_counts_are_the_rtl_instances(written):
    rtl = (ROOT / "block" / "regfile" / "regfile.v").read_text()
    for cell in set(re.findall(r"^\s*(peral_\w+) ", rtl, re.MULTILINE)):
        expected = len(re.findall(rf"^\s*{cell} ", rtl, re.MULTILINE))
        assert row(section(written, "Layout"), cell)[1:3] == [str(expected), "0"], cell


def test_area_and_utilisation_by_hand(written):
    # device area from the LEF sizes and the RTL's counts, of inv_1, inv_4, dlhq_1, a22oi_1, dlclkp_1,
    # cmp_1, a222oi_1, buf_4 and tiehl, times the row height
    device = (39 * 1.44 + 1 * 2.88 + 23 * 5.76 + 32 * 2.88 + 4 * 8.64 + 16 * 2.88 + 4 * 4.32 + 8 * 3.84
              + 1 * 1.92) * 5.04
    assert float(value(written, "area of the device cells").split()[0]) == pytest.approx(device, abs=0.05)
    definition = (BLOCK / "regfile.def").read_text()
    rows = re.findall(r"^ROW \S+ PeralSite \d+ \d+ \S+ DO (\d+) BY 1", definition, re.MULTILINE)
    core = sum(int(count) for count in rows) * 0.48 * 5.04
    assert value(written, "core").endswith(f"{core:.1f} um2, {len(rows)} rows")
    utilisation = float(value(written, "utilisation of the core by device cells").split()[0])
    assert utilisation == pytest.approx(device / core * 100, abs=0.05)


def test_bits_per_square_millimetre_by_hand(written):
    lower_x, lower_y, upper_x, upper_y = map(int, re.search(r"DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)",
                                                            (BLOCK / "regfile.def").read_text()).groups())
    area = (upper_x - lower_x) * (upper_y - lower_y) / 1000 ** 2 * 1e-6
    assert float(value(written, "bits per square millimetre of die")) == pytest.approx(16 / area, abs=0.5)


def test_timing_rows_are_the_bench_figures(written):
    table = section(written, "Timing")
    assert "a 10 ns clock on CLK, propagated" in table and "3 ns input and output budgets" in table
    for folder in BENCHES:
        figures = json.loads((folder / "figures.json").read_text())
        log = (folder / "timing" / "timing.log").read_text()
        gates = log[log.index("== clock gates"):log.index("== storage latches")]
        slacks = dict(zip(re.findall(r"^Path Type: (min|max)$", gates, re.MULTILINE),
                          map(float, re.findall(r"^\s+(-?\d+\.\d+)\s+slack \(", gates, re.MULTILINE))))
        setup, hold, gate_setup, gate_hold = map(float, row(table, figures["corner"]))
        assert (setup, hold) == (round(figures["setup_slack_ns"], 3), round(figures["hold_slack_ns"], 3))
        assert (gate_setup, gate_hold) == (round(slacks["max"], 3), round(slacks["min"], 3))


def test_leakage_rows_are_the_bench_figures(written):
    table = section(written, "Standby leakage")
    tables = [json.loads((folder / "leakage" / "leakage.json").read_text()) for folder in BENCHES]
    for folder, leakage in zip(BENCHES, tables):
        figures = json.loads((folder / "figures.json").read_text())
        ours, kit, ratio = map(float, row(table, figures["corner"]))
        assert ours == round(figures["leakage_nw"], 2) and kit == round(figures["kit_leakage_nw"], 2)
        assert ratio == pytest.approx(ours / kit, abs=2e-3)
    for cell, found in tables[0]["cells"].items():
        shares = row(table, cell)
        assert shares[:2] == [found["kit"], str(found["count"])], cell
        assert list(map(float, shares[2:])) == [round(leakage["cells"][cell][key], 3) for leakage in tables
                                                for key in ("leakage_nw", "kit_leakage_nw")], cell
    assert "sg13g2_a22oi_1 and sg13g2_nand2_1 into sg13g2_and2_1" in row(table, "peral_a222oi_1")[0]


def test_every_figure_names_its_run(written):
    for heading in ("Layout", "Timing", "Standby leakage"):
        assert "Made by `make block`" in section(written, heading), heading
    for heading in ("Timing", "Standby leakage"):
        assert "`python -m peral.regfile_bench --corner CORNER` at each corner" in section(written, heading)
    assert "read from the routed database that `make block` writes" in written.split("## ")[0]


# LIBRARY CELLS IN THE ROUTED BLOCK

@pytest.mark.parametrize("steps, missing", [
    (("remove", "peral_fill_1"), ["peral_fill_1"]),
    (("remove", "peral_tiehl"), ["peral_tiehl"]),
    (("remove", "peral_tap", "remove", "peral_cmp_1"), ["peral_tap", "peral_cmp_1"]),
    (("unplace", "peral_tiehl"), ["peral_tiehl"]),
])
def test_database_without_a_library_cell_fails(tmp_path, steps, missing):
    database = variant(tmp_path, *steps)
    result = report(database, tmp_path / "regfile.md")
    assert refused(result, tmp_path / "regfile.md")
    named = re.search(r"it places no (.+)$", result.stderr, re.MULTILINE)
    assert named and named.group(1).split(", ") == missing, result.stderr


def test_one_instance_of_a_library_cell_is_enough(tmp_path):
    database = variant(tmp_path, "keep_one", "peral_fill_1")
    result = report(database, tmp_path / "regfile.md")
    assert result.returncode == 0, result.stdout + result.stderr
    assert row((tmp_path / "regfile.md").read_text(), "peral_fill_1")[1:3] == ["1", "1"]


def test_unplaced_instance_fails(tmp_path):
    database = variant(tmp_path, "unplace_one", "peral_inv_1")
    result = report(database, tmp_path / "regfile.md")
    assert refused(result, tmp_path / "regfile.md")
    assert re.search(r"u_\w+ \(peral_inv_1\) not placed", result.stderr), result.stderr


# CELLS THAT WAIT FOR A LATER BLOCK

WAITING = ("peral_nor2_0", "peral_pchg_1", "peral_rom4_5", "peral_rom4_A", "peral_rom4_3", "peral_rom4_C")


def open_rows(script):
    return script.parents[2] / "signoff" / "pending"


def test_cells_with_an_open_row_are_listed_apart(written):
    table = section(written, "Layout")
    for cell in WAITING:
        assert len(row(table, cell)) == 1 and "no" in row(table, cell)[0], cell


@pytest.mark.parametrize("dropped, missing", [
    ("peral:routed:uses/peral_pchg_1 ", ["peral_pchg_1"]),
    ("peral:routed:uses/peral_rom4_* ", ["peral_rom4_5", "peral_rom4_A", "peral_rom4_3", "peral_rom4_C"]),
])
def test_unused_cell_without_an_open_row_fails(tmp_path, dropped, missing):
    script = project_copy(tmp_path / "project")
    pending = open_rows(script)
    lines = pending.read_text().splitlines()
    kept = [line for line in lines if not line.startswith(dropped)]
    assert len(kept) == len(lines) - 1
    pending.write_text("\n".join(kept) + "\n")
    result = report(DATABASE, tmp_path / "regfile.md", script=script)
    assert refused(result, tmp_path / "regfile.md")
    # such a cell has no job in the block either, which the report finds first
    named = re.search(r"no job in the block is written for (.+)$", result.stderr, re.MULTILINE)
    assert named and named.group(1).split(", ") == missing, result.stderr


def test_open_row_for_a_placed_cell_fails(tmp_path):
    script = project_copy(tmp_path / "project")
    pending = open_rows(script)
    pending.write_text(pending.read_text() + "peral:routed:uses/peral_inv_1  a row that should have gone\n")
    result = report(DATABASE, tmp_path / "regfile.md", script=script)
    assert refused(result, tmp_path / "regfile.md") and "peral_inv_1 placed" in result.stderr, result.stderr


@pytest.mark.parametrize("text, says", [
    (None, "no list of open items"),
    ("peral:routed:uses/peral_xor9_1  a cell that the library does not have\n", "names no library cell"),
])
def test_missing_or_garbled_open_rows_fail(tmp_path, text, says):
    script = project_copy(tmp_path / "project")
    pending = open_rows(script)
    if text is None:
        pending.unlink()
    else:
        pending.write_text(pending.read_text() + text)
    result = report(DATABASE, tmp_path / "regfile.md", script=script)
    assert refused(result, tmp_path / "regfile.md") and says in result.stderr, result.stderr


# PORTS

def test_database_without_a_port_fails(tmp_path):
    database = variant(tmp_path, "remove_port", "SKEY")
    result = report(database, tmp_path / "regfile.md")
    assert refused(result, tmp_path / "regfile.md") and "not CLK, MATCH" in result.stderr, result.stderr


# CONSTRAINTS

@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("create_clock -name CLK -period 10", "create_clock -name CLK"), "no period"),
    (lambda text: text.replace("-period 10", "-period ten"), "no period"),
    (lambda text: text.replace("set_output_delay -max 3", "set_output_delay -min 3"), "no output"),
])
def test_constraints_that_cannot_be_read_fail(tmp_path, change, says):
    script = project_copy(tmp_path / "project")
    constraints = tmp_path / "project" / "block" / "regfile" / "regfile.sdc"
    changed = change(constraints.read_text())
    assert changed != constraints.read_text()
    constraints.write_text(changed)
    result = report(DATABASE, tmp_path / "regfile.md", script=script)
    assert refused(result, tmp_path / "regfile.md") and says in result.stderr, result.stderr


def test_constraints_are_read_from_the_sdc(tmp_path):
    script = project_copy(tmp_path / "project")
    constraints = tmp_path / "project" / "block" / "regfile" / "regfile.sdc"
    constraints.write_text(constraints.read_text().replace("-period 10", "-period 12.5")
                           .replace("set_input_delay -max 3", "set_input_delay -max 2"))
    result = report(DATABASE, tmp_path / "regfile.md", script=script)
    assert result.returncode == 0, result.stdout + result.stderr
    timing = section((tmp_path / "regfile.md").read_text(), "Timing")
    assert "a 12.5 ns clock" in timing and "a 2 ns input budget and a 3 ns output budget" in timing


# BENCH FOLDERS

@pytest.mark.parametrize("benches", [[], [BLOCK / "bench_tt"], [BLOCK / "bench_tt", BLOCK / "none"],
                                     [BLOCK / "bench_ss", BLOCK / "bench_tt"], [BLOCK / "bench_tt"] * 2])
def test_missing_or_misplaced_bench_folder_fails(tmp_path, benches):
    assert DATABASE.is_file(), "make block writes the routed database first"
    assert refused(report(DATABASE, tmp_path / "regfile.md", benches), tmp_path / "regfile.md")


def drop_kit(table):
    del table["cells"]["peral_a222oi_1"]["kit"]


def empty_kit(table):
    table["cells"]["peral_cmp_1"]["kit"] = " "


@pytest.mark.parametrize("corner, change, says", [
    (0, drop_kit, "names no kit cells for peral_a222oi_1"),
    (1, empty_kit, "names no kit cells for peral_cmp_1"),
])
def test_leakage_table_without_its_kit_cells_fails(tmp_path, corner, change, says):
    benches = bench_copies(tmp_path)
    edit_json(benches[corner] / "leakage" / "leakage.json", change)
    result = report(DATABASE, tmp_path / "regfile.md", benches)
    assert refused(result, tmp_path / "regfile.md") and says in result.stderr, result.stderr


def one_more_inverter(table):
    table["cells"]["peral_inv_1"]["count"] += 1
    table["instances"] += 1


def one_more_instance(table):
    table["instances"] += 1


def no_compare_cell(table):
    gone = table["cells"].pop("peral_cmp_1")
    table["instances"] -= gone["count"]


@pytest.mark.parametrize("change", [one_more_inverter, one_more_instance, no_compare_cell])
def test_leakage_table_of_another_netlist_fails(tmp_path, change):
    benches = bench_copies(tmp_path)
    edit_json(benches[1] / "leakage" / "leakage.json", change)
    result = report(DATABASE, tmp_path / "regfile.md", benches)
    assert refused(result, tmp_path / "regfile.md") and "benched another netlist" in result.stderr, result.stderr


def test_timing_log_without_the_clock_gates_fails(tmp_path):
    benches = bench_copies(tmp_path)
    log = benches[1] / "timing" / "timing.log"
    text = log.read_text()
    log.write_text(text[:text.index("== clock gates")] + text[text.index("== storage latches"):])
    result = report(DATABASE, tmp_path / "regfile.md", benches)
    assert refused(result, tmp_path / "regfile.md") and "clock gates" in result.stderr, result.stderr


@pytest.mark.parametrize("name", BENCH_FILES)
def test_missing_or_garbled_bench_file_fails(tmp_path, name):
    benches = bench_copies(tmp_path)
    (benches[0] / name).unlink()
    assert refused(report(DATABASE, tmp_path / "regfile.md", benches), tmp_path / "regfile.md")
    (benches[0] / name).write_text("{lorem ipsum\n")
    assert refused(report(DATABASE, tmp_path / "regfile.md", benches), tmp_path / "regfile.md")


# DATABASE AND NETLIST

def test_missing_database_fails(tmp_path):
    result = report(tmp_path / "none.odb", tmp_path / "regfile.md")
    assert refused(result, tmp_path / "regfile.md") and "no routed database" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = report(DATABASE, tmp_path / "regfile.md", netlist=tmp_path / "none.v")
    assert refused(result, tmp_path / "regfile.md") and "no flattened netlist" in result.stderr


def test_garbled_database_fails(tmp_path):
    (tmp_path / "garbled.odb").write_text("lorem ipsum dolor sit amet\n")
    assert refused(report(tmp_path / "garbled.odb", tmp_path / "regfile.md"), tmp_path / "regfile.md")


def test_structural_instance_missing_from_the_block_fails(tmp_path):
    netlist = tmp_path / "regfile_synth.v"
    planted = "  peral_inv_1 u_planted (\n    .Y(x),\n    .A(y));\nendmodule"
    netlist.write_text(NETLIST.read_text().replace("endmodule", planted))
    result = report(DATABASE, tmp_path / "regfile.md", netlist=netlist)
    assert refused(result, tmp_path / "regfile.md") and "removed u_planted" in result.stderr
