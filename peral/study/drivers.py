import argparse
import dataclasses
import sys
import time
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from peral import bench, cells
from peral.study.sizing import CORNERS, SizingError, bench_one, draw

COMMAND = ".venv/bin/python -m peral.study.drivers"
FOLDER = Path("build/driver_sizing")
OUT = Path("build/doc/driver_sizing.md")
EXTRACTED = Path("build/extracted")
WORKERS = 6
LIMITS = {"tpd": 1.25, "power": 1.2, "leakage": 1.0}     # the locked rows, against the kit cell
UNITS = {"tpd": "tpd_ps", "power": "power_uw", "leakage": "leakage_pw"}

Candidate = namedtuple("Candidate", "label cell")


class DriverError(Exception):
    pass


# CANDIDATES

def inverter(fingers, nmos, pmos):
    return Candidate(f"inv_{fingers}x{nmos:g}_{pmos:g}",
                     dataclasses.replace(cells.INV_4, name=f"sizing_inv_{fingers}x{nmos:g}_{pmos:g}".replace(".", "p"),
                                         fingers=fingers, nmos_width=nmos, pmos_width=pmos))


def gate(nmos, pmos):
    return Candidate(f"a222oi_{nmos:g}_{pmos:g}",
                     dataclasses.replace(cells.A222OI_1, name=f"sizing_a222oi_{nmos:g}_{pmos:g}".replace(".", "p"),
                                         nmos_width=nmos, pmos_width=pmos))


def buffer(first, fingers, last):
    label = f"buf_{first[0]:g}_{first[1]:g}_{fingers}x{last[0]:g}_{last[1]:g}"
    return Candidate(label, cells.buffer(f"sizing_{label}".replace(".", "p"), first, last, fingers))


DRIVERS = {
    "peral_inv_4": ("sg13g2_inv_4", (inverter(4, 0.40, 0.60), inverter(4, 0.45, 0.65), inverter(4, 0.50, 0.75),
                                     inverter(4, 0.60, 0.90), inverter(3, 0.50, 0.75), inverter(3, 0.55, 0.80),
                                     inverter(3, 0.60, 0.90), inverter(2, 0.80, 1.20))),
    "peral_buf_4": ("sg13g2_buf_4", (buffer((0.30, 0.45), 4, (0.50, 0.75)), buffer((0.60, 0.90), 3, (0.50, 0.75)),
                                     buffer((0.74, 1.12), 3, (0.50, 0.75)), buffer((0.74, 1.12), 4, (0.40, 0.60)),
                                     buffer((0.40, 0.60), 4, (0.60, 0.90)))),
    "peral_a222oi_1": ("sg13g2_a221oi_1", (gate(0.62, 0.94), gate(0.62, 0.82), gate(0.62, 0.76), gate(0.52, 0.82),
                                           gate(0.52, 0.76), gate(0.52, 0.72))),
}
CELL_LIMITS = {"peral_a222oi_1": dict(LIMITS, tpd=1.5)}


def kit_description(name):
    """The bench's description of the kit cell that a cell is set beside."""
    for bench_name, (ours, _) in bench.BENCHES.items():
        if ours == name and bench_name in bench.KIT_DESCRIPTIONS:
            return bench.KIT_DESCRIPTIONS[bench_name]
    return cells.CELLS[name]


# CHOICE

def ratios(figures, kit):
    return {key: figures[unit] / kit[unit] for key, unit in UNITS.items()}


def meets(by_corner, limits=LIMITS):
    return all(value <= limits[key] for corner in by_corner.values() for key, value in corner.items())


def choose(rows, limits=LIMITS):
    """The least leaky candidate at ss among those within every limit at every corner, or None.
    rows is [(label, {corner: {figure: ratio}})]."""
    fitting = [row for row in rows if meets(row[1], limits)]
    if not fitting:
        return None
    return min(fitting, key=lambda row: (row[1]["ss"]["leakage"], row[1]["ss"]["tpd"]))[0]


def same_cell(first, second):
    """Two descriptions that draw the same devices, whatever their names."""
    return cells.network(dataclasses.replace(first, name="x")).devices == \
        cells.network(dataclasses.replace(second, name="x")).devices


# STUDY

def study(folder=FOLDER, extracted=EXTRACTED, workers=WORKERS):
    folder = Path(folder)
    for kit, _ in DRIVERS.values():
        if not (Path(extracted) / f"{kit}.spice").is_file():
            raise DriverError(f"no {Path(extracted) / kit}.spice (run make extract-kit first)")
    candidates = [candidate for _, listed in DRIVERS.values() for candidate in listed]
    try:
        draw([candidate.cell for candidate in candidates], folder)
    except SizingError as error:
        raise DriverError(str(error)) from error
    jobs = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for name, (kit, listed) in DRIVERS.items():
            for corner in CORNERS:
                jobs[(kit, corner)] = pool.submit(bench_one, kit_description(name), Path(extracted) / f"{kit}.spice",
                                                  corner, folder / "runs" / kit / corner, kit)
                for candidate in listed:
                    netlist = folder / "extracted" / f"{candidate.cell.name}.spice"
                    jobs[(candidate.label, corner)] = pool.submit(bench_one, candidate.cell, netlist, corner,
                                                                  folder / "runs" / candidate.label / corner)
        return {key: job.result() for key, job in jobs.items()}


def document(results):
    lines = ["# Driver and wide-gate sizing", "",
             "peral_inv_4, peral_buf_4 and peral_a222oi_1 are sized against sg13g2_inv_4, sg13g2_buf_4 and "
             "sg13g2_a221oi_1 on the bench that signoff runs for them (50 ps input ramp, 10 fF, power at 100 MHz, "
             "leakage as the mean over the input states). Each candidate is drawn by the builder, with a driver's "
             "devices as parallel fingers, extracted by `signoff extract` and run at tt and ss. A cell is the least "
             "leaky candidate at ss among those within every locked row at both corners (delay at most 1.25 of the "
             "kit cell's for the drivers and 1.5 for peral_a222oi_1, power at most 1.2 and leakage at most 1.0). "
             f"Made by `{COMMAND}`, with its runs in {FOLDER}/.", ""]
    failures = []
    for name, (kit, listed) in DRIVERS.items():
        lines += [f"## {name}", "",
                  "Widths are a finger's (NMOS, then PMOS), in um. Delay and edges in ps, power in uW and leakage "
                  "in pW.", "",
                  "| candidate | corner | tpd | tr | tf | power | leakage | tpd ratio | power ratio | leakage ratio |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        rows = []
        for candidate in listed:
            by_corner = {}
            for corner in CORNERS:
                figures, theirs = results[(candidate.label, corner)], results[(kit, corner)]
                by_corner[corner] = ratios(figures, theirs)
                lines.append(f"| {candidate.label} | {corner} | {figures['tpd_ps']:.1f} | {figures['tr_ps']:.1f} "
                             f"| {figures['tf_ps']:.1f} | {figures['power_uw']:.3f} | {figures['leakage_pw']:.4g} | "
                             + " | ".join(f"{by_corner[corner][key]:.3f}" for key in UNITS) + " |")
            rows.append((candidate.label, by_corner))
        for corner in CORNERS:
            theirs = results[(kit, corner)]
            lines.append(f"| {kit} | {corner} | {theirs['tpd_ps']:.1f} | {theirs['tr_ps']:.1f} | {theirs['tf_ps']:.1f} "
                         f"| {theirs['power_uw']:.3f} | {theirs['leakage_pw']:.4g} | 1 | 1 | 1 |")
        chosen = choose(rows, CELL_LIMITS.get(name, LIMITS))
        lines.append("")
        if chosen is None:
            lines += ["No candidate keeps every row.", ""]
            failures.append(f"no candidate for {name} keeps every row")
            continue
        candidate = next(item for item in listed if item.label == chosen)
        lines += [f"{name} is drawn as **{chosen}**.", ""]
        if not same_cell(candidate.cell, cells.CELLS[name]):
            failures.append(f"{name} in peral/cells.py is not the chosen candidate {chosen}")
    return "\n".join(lines), failures


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.study.drivers")
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(arguments)
    start = time.perf_counter()
    try:
        text, failures = document(study())
    except DriverError as error:
        sys.exit(f"driver sizing: {error}")
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out} in {time.perf_counter() - start:.0f} s")
    if failures:
        sys.exit("driver sizing: " + "; ".join(failures))


if __name__ == "__main__":
    main(sys.argv[1:])
