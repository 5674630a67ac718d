import os
import platform
import sys
import time
import tomllib
from datetime import date
from pathlib import Path

from peral import euler, euler_check
from peral.expression import dual, pull_down

CASES = Path("tests/cases")
STUDY = Path("build/doc/euler_study.md")
TIMES = Path("build/doc/euler_study_times.md")


def timed(function, *arguments):
    start = time.perf_counter()
    result = function(*arguments)
    return result, time.perf_counter() - start


def function_rows(functions):
    rows = []
    for name, case in functions.items():
        text = case["expression"]
        nmos = pull_down(text)
        for reorder in (True, False):
            placement, search_time = timed(euler.place_function, text, reorder)
            graphs = euler_check.networks_graphs(placement.nmos_tree, placement.pmos_tree)
            euler_check.verify(*graphs, placement.keys(), placement.breaks)
            fewest, brute_time = timed(euler_check.fewest_breaks, nmos, dual(nmos), reorder)
            rows.append((name, text, reorder, placement, fewest, search_time, brute_time))
    return rows


def device_rows(devices):
    rows = []
    for name, case in devices.items():
        placement, search_time = timed(euler.place_devices, case["nmos"], case["pmos"], case["columns"])
        edges_n = [(device, a, b) for device, _, a, b in case["nmos"]]
        edges_p = [(device, a, b) for device, _, a, b in case["pmos"]]
        euler_check.verify(euler_check.edges_graph(edges_n), euler_check.edges_graph(edges_p),
                           placement.keys(), placement.breaks)
        pairs = [tuple(column) for column in case["columns"]]
        fewest, brute_time = timed(euler_check.fewest_breaks_edges, edges_n, edges_p, pairs)
        rows.append((name, placement, fewest, search_time, brute_time))
    return rows


def cell_text(text):
    return text.replace("|", "\\|")


def sequence(placement):
    labels = []
    for index, (nmos, pmos) in enumerate(placement.columns):
        if index in placement.breaks:
            labels.append("\\|")
        names = {step.edge.key for step in (nmos, pmos) if step}
        labels.append("/".join(sorted(names)))
    return " ".join(labels)


def report(functions, devices):
    misses = []
    lines = [
        "# Euler placer study",
        "",
        "The placer orders the columns of a complex gate so that the NMOS and PMOS devices each sit on one "
        "diffusion strip, with a break only where no common trail exists. Every result below was accepted by "
        "the verifier, which walks the order through both graphs on its own. The brute force tries every "
        "column order over every series reordering and gives the fewest breaks that any order needs.",
        "",
        "This document is written by `make` (peral/study/euler.py) and compared with a fresh run on every "
        "landing, so its orders, break counts and misses are those of the placer as committed. Run times "
        "depend on the machine and are kept apart in doc/euler_study_times.md, which is not compared.",
        "",
        "## Functions",
        "",
        "The order lists the inputs from left to right, and a bar marks a diffusion break. "
        "Without reordering, series devices keep the order in which the expression writes them.",
        "",
        "| case | function | series reordered | order | breaks | brute force |",
        "|---|---|---|---|---|---|",
    ]
    for name, text, reorder, placement, fewest, _, _ in functions:
        breaks = len(placement.breaks)
        if breaks > fewest:
            misses.append(f"{name} ({'reordered' if reorder else 'as written'}): {breaks} breaks "
                          f"where the brute force needs {fewest}")
        lines.append(f"| {name} | `{cell_text(text)}` | {'yes' if reorder else 'no'} | {sequence(placement)} | "
                     f"{breaks} | {fewest} |")
    lines += [
        "",
        "## Stated columns",
        "",
        "These cells are no single complex gate, so their descriptions state which devices share a column. "
        "A slash joins the NMOS and PMOS device of a column.",
        "",
        "| case | order | breaks | brute force |",
        "|---|---|---|---|",
    ]
    for name, placement, fewest, _, _ in devices:
        breaks = len(placement.breaks)
        if breaks > fewest:
            misses.append(f"{name}: {breaks} breaks where the brute force needs {fewest}")
        lines.append(f"| {name} | {sequence(placement)} | {breaks} | {fewest} |")
    matched = sum(1 for row in functions if len(row[3].breaks) == row[4])
    matched += sum(1 for row in devices if len(row[1].breaks) == row[2])
    lines += [
        "",
        "## Misses",
        "",
        f"The placer matches the brute force in {matched} of {len(functions) + len(devices)} placements.",
        "",
    ]
    lines += [f"- {miss}" for miss in misses] or ["There are no misses."]
    return "\n".join(lines) + "\n", misses


def times_report(functions, devices):
    lines = [
        "# Euler placer study: run times",
        "",
        f"Written by `make` (peral/study/euler.py) on {date.today().isoformat()}, with Python "
        f"{platform.python_version()} in one process on a machine with {os.cpu_count()} cores. Times are "
        "wall-clock times of a single run of each, so they and their ratios are rough. The placements "
        "themselves are in doc/euler_study.md.",
        "",
        "| case | series reordered | search (ms) | brute force (ms) | search / brute force |",
        "|---|---|---|---|---|",
    ]
    for name, _, reorder, _, _, search_time, brute_time in functions:
        lines.append(f"| {name} | {'yes' if reorder else 'no'} | {search_time * 1e3:.1f} | "
                     f"{brute_time * 1e3:.1f} | {search_time / brute_time:.3f} |")
    for name, _, _, search_time, brute_time in devices:
        lines.append(f"| {name} | stated columns | {search_time * 1e3:.1f} | {brute_time * 1e3:.1f} | "
                     f"{search_time / brute_time:.3f} |")
    return "\n".join(lines) + "\n"


def main():
    functions = tomllib.loads((CASES / "euler_functions.toml").read_text())
    devices = tomllib.loads((CASES / "euler_devices.toml").read_text())
    function_results = function_rows(functions)
    device_results = device_rows(devices)
    text, misses = report(function_results, device_results)
    STUDY.parent.mkdir(parents=True, exist_ok=True)
    STUDY.write_text(text)
    TIMES.write_text(times_report(function_results, device_results))
    for miss in misses:
        print(f"miss: {miss}")
    print(f"wrote {STUDY} and {TIMES}")


if __name__ == "__main__":
    sys.exit(main())
