import sys
from pathlib import Path

from peral import layout, lef, schematic
from peral.cells import CELLS

BUILD = Path("build")


def main(names):
    for name in names:
        if name not in CELLS:
            sys.exit(f"no cell {name} in peral/cells.py")
    (BUILD / "lef").mkdir(parents=True, exist_ok=True)
    (BUILD / "lef" / "peral_site.lef").write_text(lef.site_lef())
    for name in names:
        cell = CELLS[name]
        schematic.write(cell, BUILD / "spice")
        layout.write(cell, BUILD / "gds")
        lef.write(cell, BUILD / "gds", BUILD / "lef")
        print(f"{name}: spice, gds and lef written")


if __name__ == "__main__":
    main(sys.argv[1:] or list(CELLS))
