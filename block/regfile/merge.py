import os
import sys
from pathlib import Path

import klayout.db as db

CELLS = ("peral_inv_1", "peral_a22oi_1", "peral_dlhq_1", "peral_tap", "peral_fill_1")


def merge(definition, top, out, gds="build/gds", lef="build/lef"):
    """The routed DEF in the kit's layers, with our cells' own GDS in place of their LEF abstracts."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(kit / "libs.tech" / "klayout" / "tech" / "sg13g2.map")
    config.read_lef_with_def = False
    config.lef_files = [str(kit / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"),
                        str(Path(lef).resolve() / "peral_site.lef")] + [str(Path(lef).resolve() / f"{cell}.lef")
                                                                         for cell in CELLS]
    layout = db.Layout()
    layout.read(definition, options)
    if not layout.has_cell(top):
        sys.exit(f"merge: {definition} has no cell {top}")

    # LEF abstracts go, and the cells' GDS fills their names
    for cell in layout.each_cell():
        if cell.name in CELLS:
            cell.clear()
    for cell in CELLS:
        layout.read(str(Path(gds) / f"{cell}.gds"))

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(top).copy_tree(layout.cell(top))
    errors = [f"{cell.name} is empty" for cell in merged.each_cell() if cell.is_empty()]
    errors += [f"{cell.name} is not placed" for cell in merged.each_cell()
               if cell.name != top and cell.parent_cells() == 0]
    if errors:
        sys.exit("merge: " + "; ".join(errors))
    merged.write(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    merge(*sys.argv[1:4])
