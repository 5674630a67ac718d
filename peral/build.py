import argparse
import sys
from pathlib import Path

from peral import layout, lef, schematic
from peral import template as t
from peral.cells import CELLS

BUILD = Path("build")
VIEWS = ("spice", "gds", "lef")


def layout_report(reports):
    lines = [
        "# Cell layouts",
        "",
        "Written by `make` (peral/build.py) from the cell descriptions. The order lists the gate of each "
        "column from left to right, as the Euler placer gave it.",
        "",
        "| cell | columns | order | diffusion breaks | sites | width (um) | area (um2) |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, report in reports.items():
        order = " ".join(report.get("order", [])) or "none"
        breaks = ", ".join(f"before column {index + 1}" for index in report.get("breaks", [])) or "none"
        area = report["width"] * t.ROW_HEIGHT
        lines.append(f"| {name} | {report.get('columns', 0)} | {order} | {breaks} | {report['sites']} | "
                     f"{report['width']:.2f} | {area:.4f} |")
    staged = {name: report for name, report in reports.items() if report.get("stages")}
    if staged:
        lines += [
            "",
            "Cells of several stages are placed stage by stage, left to right. A break before a stage's first "
            "column is counted with that stage.",
            "",
            "| cell | stage | columns | order | diffusion breaks |",
            "|---|---|---|---|---|",
        ]
        for name, report in staged.items():
            for stage, first, count, breaks in report["stages"]:
                order = " ".join(report["order"][first:first + count])
                where = ", ".join(f"before column {first + index + 1}" for index in breaks) or "none"
                lines.append(f"| {name} | {stage} | {count} | {order} | {where} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.build")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--views", default=",".join(VIEWS), help="comma-separated, of " + " ".join(VIEWS))
    options = parser.parse_args(arguments)
    names = options.cells or list(CELLS)
    views = options.views.split(",")
    for name in names:
        if name not in CELLS:
            sys.exit(f"no cell {name} in peral/cells.py")
    for view in views:
        if view not in VIEWS:
            sys.exit(f"no view {view}; the views are {' '.join(VIEWS)}")

    (BUILD / "lef").mkdir(parents=True, exist_ok=True)
    (BUILD / "lef" / "peral_site.lef").write_text(lef.site_lef())
    reports = {}
    for name in names:
        cell = CELLS[name]
        if "spice" in views:
            schematic.write(cell, BUILD / "spice")
        if "gds" in views:
            layout.write(cell, BUILD / "gds", reports)
        if "lef" in views:
            lef.write(cell, BUILD / "gds", BUILD / "lef")
        print(f"{name}: {' '.join(views)} written")
    if reports and not options.cells:
        (BUILD / "doc").mkdir(parents=True, exist_ok=True)
        (BUILD / "doc" / "layout.md").write_text(layout_report(reports))


if __name__ == "__main__":
    main(sys.argv[1:])
