import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from peral import cells
from peral.cells import Cell
from peral.expression import names

TESTS = Path(__file__).parent
ROOT = TESTS.parent
CASES = tomllib.loads((TESTS / "cases" / "builder_functions.toml").read_text())
LAYOUT_STACK = ("gdsfactory", "kfactory", "ihp", "klayout")


def layout_modules(statement):
    """The modules of the layout stack that a fresh interpreter holds after the statement."""
    code = (f"import sys\nsys.path.insert(0, {str(TESTS)!r})\n{statement}\n"
            f"print(' '.join(sorted(name for name in sys.modules if name.split('.')[0] in {LAYOUT_STACK!r})))\n")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout.split()


# BREAKS OF THE BUILDER'S CASES

@pytest.mark.parametrize("name", CASES)
def test_builder_functions_place_with_their_breaks(name):
    case = CASES[name]
    cell = Cell(f"test_{name}", outputs=("Y",), inputs=tuple(names(case["expression"])),
                function={"Y": case["expression"]}, nmos_width=case["nmos_width"], pmos_width=case["pmos_width"])
    breaks = len(cells.network(cell).breaks)
    assert breaks == case["breaks"], f"{name}: {breaks} diffusion breaks where the case allows {case['breaks']}"


# IMPORTS

def test_placer_tests_import_no_layout_stack():
    # signoff's faults check runs these modules on a planted copy, where importing the layout stack
    # would take most of the run
    assert layout_modules("import test_euler, test_placement") == []


def test_import_check_sees_the_layout_stack():
    assert "klayout" in layout_modules("import peral.layout")
