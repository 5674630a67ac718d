import argparse
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from peral.bench import CORNERS, BenchError, need, own_header, ports_of, run, signoff_settings

# BENCH AND CONDITIONS
BENCH = "tiehl"
CELL = "peral_tiehl"
KIT_HIGH = "sg13g2_tiehi"
KIT_LOW = "sg13g2_tielo"
OUTPUTS = {                      # cell -> {"high" or "low": its output port}
    CELL: {"high": "HI", "low": "LO"},
    KIT_HIGH: {"high": "L_HI"},
    KIT_LOW: {"low": "L_LO"},
}
LOAD = 1e-6                      # A drawn from a high output or driven into a low one
RAIL_SHARE = 0.1                 # an unloaded output within this share of VDD of its rail
HIGH_LIMIT = 98.0                # percent of VDD that HI reaches from every start
LOW_LIMIT = 2.0                  # percent of VDD that LO reaches from every start
STARTS = {                       # start -> (HI, LO) as a share of VDD, held by .ic and released
    "HI low and LO high": (0, 1),
    "both low": (0, 0),
    "both high": (1, 1),
}
STEP = 0.001                     # ns
STEPS = 5000                     # time steps of a start-up run
COMMAND = ".venv/bin/python -m peral.tie_bench"


# DECKS

def opening(name, ports, header, netlist, vdd, title):
    return [f"* {title} of {name}",
            f".include {Path(header).resolve()}",
            f".include {Path(netlist).resolve()}",
            f"vvdd VDD 0 {vdd}",
            "vvss VSS 0 0",
            f"xdut {' '.join(ports)} {name}"]


def level_deck(name, ports, header, netlist, vdd):
    """Operating points of one tie cell: unloaded, then with the load on each output in turn."""
    outputs = OUTPUTS[name]
    lines = opening(name, ports, header, netlist, vdd, "tie levels")
    if "high" in outputs:
        lines.append(f"iload_high {outputs['high']} VSS dc 0")
    if "low" in outputs:
        lines.append(f"iload_low VDD {outputs['low']} dc 0")
    lines += [".control", "set num_threads=1", "op", "let b0_supply = i(vvdd)", "print b0_supply"]
    for role, port in outputs.items():
        lines += [f"let b0_{role} = v({port})", f"print b0_{role}"]
    for index, (role, port) in enumerate(outputs.items(), 1):
        lines += [f"alter iload_{role} dc={LOAD:g}",
                  "op",
                  f"let b{index}_{role} = v({port})",
                  f"print b{index}_{role}",
                  f"alter iload_{role} dc=0"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_deck(name, ports, header, netlist, vdd, start):
    high, low = STARTS[start]
    outputs = OUTPUTS[name]
    end = STEP * STEPS * 1e-9
    lines = opening(name, ports, header, netlist, vdd, f"start from {start}")
    lines += [f".ic v({outputs['high']})={vdd * high:g} v({outputs['low']})={vdd * low:g}",
              ".control",
              "set num_threads=1",
              f"tran {STEP * 1e-9:.6g} {end:.9g} 0 {STEP * 1e-9:.6g}",
              f"meas tran b0_high find v({outputs['high']}) at={end:.9g}",
              f"meas tran b0_low find v({outputs['low']}) at={end:.9g}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# READING

def value(values, name, folder):
    """A figure that ngspice printed. nan or inf is no figure."""
    found = need(values, name, folder)
    if not math.isfinite(found):
        raise BenchError(f"{folder}: {name} is {found}, not a number")
    return found


def tie_ports(netlist, name):
    ports = ports_of(netlist, name)
    expected = list(OUTPUTS[name].values()) + ["VDD", "VSS"]
    if sorted(ports) != sorted(expected):
        raise BenchError(f"{netlist}: ports {' '.join(ports)} of {name} are not {' '.join(expected)}")
    return ports


# ONE CELL

def levels(name, netlist, header, vdd, folder):
    """Loaded levels in percent of VDD, and the unloaded leakage in pW, of one tie cell."""
    ports = tie_ports(netlist, name)
    values = run(level_deck(name, ports, header, netlist, vdd), folder)

    # Leakage is read only from a cell that sits at its levels.
    for role in OUTPUTS[name]:
        found = value(values, f"b0_{role}", folder)
        rail = vdd if role == "high" else 0.0
        if abs(found - rail) > RAIL_SHARE * vdd:
            raise BenchError(f"{folder}: unloaded, the {role} output of {name} is at {found:.4g} V, not {rail:g} V")
    leakage = -vdd * value(values, "b0_supply", folder) * 1e12
    if leakage <= 0:
        raise BenchError(f"{folder}: {name} draws {leakage:.4g} pW from VDD, which no leaking cell does")

    figures = {"leakage_pw": leakage}
    for index, role in enumerate(OUTPUTS[name], 1):
        key = "hi_pct" if role == "high" else "lo_pct"
        figures[key] = 100 * value(values, f"b{index}_{role}", folder) / vdd
    return figures


def starts(netlist, header, vdd, folder):
    """Final HI and LO in percent of VDD after each start, with no load."""
    ports = tie_ports(netlist, CELL)
    finals = {}
    for number, start in enumerate(STARTS):
        place = Path(folder) / f"start{number}"
        values = run(start_deck(CELL, ports, header, netlist, vdd, start), place)
        finals[start] = (100 * value(values, "b0_high", place) / vdd, 100 * value(values, "b0_low", place) / vdd)
    return finals


def judge(finals):
    """The least final HI and the highest final LO over the starts. A start that ends short of
    either limit is an error that names it."""
    if not finals:
        raise BenchError("no start-up run was measured")
    missed = [f"from {start}, HI ends at {high:.4g} % and LO at {low:.4g} % of VDD"
              for start, (high, low) in finals.items() if not (high >= HIGH_LIMIT and low <= LOW_LIMIT)]
    if missed:
        raise BenchError(f"{CELL} does not start within {STEPS} steps of {STEP * 1000:g} ps "
                         f"(HI at least {HIGH_LIMIT:g} %, LO at most {LOW_LIMIT:g} %): {'; '.join(missed)}")
    return min(high for high, _ in finals.values()), max(low for _, low in finals.values())


# BOTH CELLS

def compare(corner, header, netlist, kit_high_netlist, kit_low_netlist, folder):
    vdd = CORNERS[corner]["vdd"]
    folder = Path(folder)
    ours = levels(CELL, netlist, header, vdd, folder / CELL)
    start_high, start_low = judge(starts(netlist, header, vdd, folder))
    high = levels(KIT_HIGH, kit_high_netlist, header, vdd, folder / KIT_HIGH)
    low = levels(KIT_LOW, kit_low_netlist, header, vdd, folder / KIT_LOW)

    kit_leakage = high["leakage_pw"] + low["leakage_pw"]
    return {"hi_pct": ours["hi_pct"], "lo_pct": ours["lo_pct"], "leakage_pw": ours["leakage_pw"],
            "kit_hi_pct": high["hi_pct"], "kit_lo_pct": low["lo_pct"], "kit_leakage_pw": kit_leakage,
            "leakage_ratio": ours["leakage_pw"] / kit_leakage,
            "start_hi_pct": start_high, "start_lo_pct": start_low}


def signoff_run(extracted):
    corner, header, netlist, folder = signoff_settings()
    return compare(corner, header, netlist, Path(extracted) / f"{KIT_HIGH}.spice", Path(extracted) / f"{KIT_LOW}.spice",
                   folder)


def corner_run(corner, out, extracted):
    folder = Path(out) / "runs" / BENCH / corner
    return compare(corner, own_header(corner, folder), Path(extracted) / f"{CELL}.spice",
                   Path(extracted) / f"{KIT_HIGH}.spice", Path(extracted) / f"{KIT_LOW}.spice", folder)


def write(results, out):
    """build/bench/peral_tiehl.json for the datasheet, from the figures of both corners."""
    corners = {}
    for corner, settings in CORNERS.items():
        corners[corner] = {"vdd": settings["vdd"], "temp": settings["temp"],
                           **{key: float(f"{figure:.6g}") for key, figure in results[corner].items()}}
    target = Path(out) / f"{CELL}.json"
    target.write_text(json.dumps({"cell": CELL, "kit": [KIT_HIGH, KIT_LOW], "bench": BENCH,
                                  "command": f"{COMMAND} --out {out}", "corners": corners},
                                 indent=1, sort_keys=True) + "\n")
    return target


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.tie_bench")
    parser.add_argument("--out", help="write OUT/peral_tiehl.json at both corners instead of running for signoff")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    options = parser.parse_args(arguments)
    try:
        if options.out is None:
            for key, figure in signoff_run(options.extracted).items():
                print(f"{key} = {figure:.6g}")
            return
        with ProcessPoolExecutor(max_workers=min(options.jobs, len(CORNERS))) as pool:
            jobs = {corner: pool.submit(corner_run, corner, options.out, options.extracted) for corner in CORNERS}
            results = {corner: job.result() for corner, job in jobs.items()}
        print(f"wrote {write(results, options.out)}")
    except BenchError as error:
        sys.exit(f"tie bench: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
