import subprocess
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from peral import bench, layout, schematic, sequential
from peral.simulation import need, read_netlist
from peral.simulation import run as characterise_run
from peral.cells import DLHQ_1, FIRST_LATCH, latch

FOLDER = Path("build/leakage_study/sizing")
KIT_NETLIST = Path("build/extracted/sg13g2_dlhq_1.spice")
KIT_CELL = "sg13g2_dlhq_1"
CORNERS = ("tt", "ss")
DELAY_LIMIT = 1.5                # worst arc against the kit's, the locked row
NEAR = 0.02                      # hold leakage differences below this share are taken as equal
STRETCH = 0.1                    # hold leakage against the kit's that we aim for
SLOW_GATE = sequential.CONSTRAINT_SLEWS[-1]     # ns, the slowest GATE slew of the constraint tables
FAST_DATA = sequential.CONSTRAINT_SLEWS[0]      # ns
WORKERS = 6


class SizingError(Exception):
    pass


# CANDIDATES

NARROW = 0.15                    # Act.a
GROUPS = {
    "loop": ("MN4", "MP4", "MN5", "MP5", "MN6", "MP6"),
    "opening": ("MN0", "MP1"),
    "output_n": ("MN7",),
    "output_p": ("MP7",),
}


def widths(**changes):
    found = dict(FIRST_LATCH)
    for group, width in changes.items():
        for name in GROUPS[group]:
            found[name] = width
    return found


Candidate = namedtuple("Candidate", "label about single sizes")

CANDIDATES = (
    Candidate("first", "the first latch: two GATE inverters, every device 0.30 um", False, FIRST_LATCH),
    Candidate("two_loop", "two GATE inverters, storage loop at 0.15 um", False, widths(loop=NARROW)),
    Candidate("two_loop_open", "two_loop with the opening-edge GATE devices MN0 and MP1 at 0.45 um", False,
              widths(loop=NARROW, opening=0.45)),
    Candidate("two_loop_open_out", "two_loop_open with the output NMOS at 0.45 um", False,
              widths(loop=NARROW, opening=0.45, output_n=0.45)),
    Candidate("one", "one GATE inverter, every device 0.30 um", True, FIRST_LATCH),
    Candidate("one_loop", "one GATE inverter, storage loop at 0.15 um", True, widths(loop=NARROW)),
    Candidate("one_loop_out_n", "one_loop with the output NMOS at 0.45 um", True,
              widths(loop=NARROW, output_n=0.45)),
    Candidate("one_loop_out", "one_loop with the output inverter at 0.45 um", True,
              widths(loop=NARROW, output_n=0.45, output_p=0.45)),
    Candidate("one_loop_out_wide", "one_loop with the output NMOS at 0.50 um and PMOS at 0.60 um", True,
              widths(loop=NARROW, output_n=0.50, output_p=0.60)),
    Candidate("one_loop_open_out_n", "one_loop_out_n with the opening-edge GATE device MN0 at 0.45 um", True,
              dict(widths(loop=NARROW, output_n=0.45), MN0=0.45)),
)
PAIR = ("one_loop_out_n", "two_loop_out_n")      # the two GATE forms at the same sizes, at a slow GATE slew
TWIN = Candidate("two_loop_out_n", "two GATE inverters at one_loop_out_n's sizes", False,
                 widths(loop=NARROW, output_n=0.45))


def candidate_cell(candidate):
    return latch(f"sizing_{candidate.label}", candidate.sizes, single_gate=candidate.single)


# RUNS

def config_text(names, folder):
    listed = ", ".join(f'"{name}"' for name in names)
    corners = "".join(f'\n[[corner]]\nname = "{corner}"\nprocess = "{corner}"\nvdd = {settings["vdd"]:g}\n'
                      f'temp = {settings["temp"]:g}\n' for corner, settings in bench.CORNERS.items())
    return (f'kind = "cells"\nkit = "ihp-sg13g2"\n\n[library]\ncells = [{listed}]\n'
            f'layout = "{folder}/gds/{{cell}}.gds"\nschematic = "{folder}/spice/{{cell}}.spice"\n{corners}')


def draw(candidate_cells, folder):
    """Every candidate drawn by the builder and extracted by signoff, as the library's cells are."""
    for cell in candidate_cells:
        layout.write(cell, folder / "gds")
        schematic.write(cell, folder / "spice")
    config = folder / "sizing.toml"
    config.write_text(config_text([cell.name for cell in candidate_cells], folder))
    names = [cell.name for cell in candidate_cells]
    result = subprocess.run(["signoff", "extract", str(config), *names, "--to", str(folder / "extracted")],
                            capture_output=True, text=True)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SizingError(f"signoff extract failed, see {folder / 'extract.log'}")
    for name in names:
        if not (folder / "extracted" / f"{name}.spice").is_file():
            raise SizingError(f"signoff extract wrote no {name}.spice")


def bench_one(cell, netlist, corner, folder, name=None):
    """The latch bench that signoff runs: worst arc, output edges, power and each held state."""
    settings = bench.CORNERS[corner]
    header = bench.own_header(corner, folder / "header")
    figures, details = bench.measure(cell, name or cell.name, netlist, header, settings["vdd"], folder / "bench")
    if cell.latch:
        held = bench.leakage_states(cell)
        figures["hold"] = {(state[cell.latch[0]], stored): power
                           for power, (state, stored) in zip(details["leakages"], held) if not state[cell.latch[1]]}
    figures["arcs"] = {(pin, edge): delay for pin, _, edge, delay in details["delays"]}
    return figures


def constraints(cell, netlist, corner, folder):
    """Setup and hold of each D edge against the closing GATE edge at the fastest and slowest GATE
    slews, with the fastest D. One GATE inverter lets the input and feedback clocked inverters
    overlap longest at the slowest slew."""
    ports = read_netlist(netlist, cell)
    vdd = bench.CORNERS[corner]["vdd"]
    delay = sequential.delay_probe(cell, ports, netlist, corner, folder / "probe")[0]
    data_full = sequential.ramp(FAST_DATA)
    searches = {}
    for figure in ("setup", "hold"):
        for edge in ("rise", "fall"):
            for gate_slew in (FAST_DATA, SLOW_GATE):
                low, high = sequential.start_range(figure, delay, data_full, sequential.ramp(gate_slew))
                searches[(figure, edge, gate_slew)] = sequential.search(low, high)
    rounds = []

    def simulate(requests):
        runs, levels = [], []
        for (figure, edge, gate_slew), offset in requests:
            lead = offset if figure == "setup" else -offset
            waves, _, end, new = sequential.capture_run(edge, FAST_DATA, gate_slew, lead, vdd)
            stop = sequential.seconds(end)
            runs.append((waves, end, [f"q find v(Q) at={stop}", f"highest max v(Q) from=0 to={stop}",
                                      f"lowest min v(Q) from=0 to={stop}"],
                         sequential.SEARCH_LOAD, sequential.SEARCH_STEP))
            levels.append((figure, new))
        where = folder / f"round{len(rounds)}"
        values = characterise_run(sequential.deck(cell, ports, netlist, corner, f"constraints round {len(rounds)}",
                                                  runs), where)
        rounds.append(len(runs))
        return [sequential.judge(figure, need(values, f"r{index}_q", where), need(values, f"r{index}_highest", where),
                                 need(values, f"r{index}_lowest", where), new, vdd)
                for index, (figure, new) in enumerate(levels)]

    results = sequential.drive(searches, simulate)
    return {key: result[0] for key, result in results.items()}


# CHOICE

def summary(label, results, kit):
    """Worst arc and mean hold leakage of one candidate against the kit's, at each corner."""
    found = {"label": label, "delay_ratio": {}, "leakage_ratio": {}}
    for corner in CORNERS:
        ours, theirs = results[corner], kit[corner]
        found["delay_ratio"][corner] = ours["tpd_ps"] / theirs["tpd_ps"]
        found["leakage_ratio"][corner] = ours["leakage_pw"] / theirs["leakage_pw"]
    return found


def choose(summaries, bound, limit=DELAY_LIMIT, margin=NEAR):
    """The candidate to draw: within the delay limit at every corner and at most bound of the kit's
    hold leakage at ss, the least leakage at ss, where leakage within margin of the least counts as
    equal and the smaller worst delay decides. None when no candidate meets both."""
    if not summaries:
        raise SizingError("no candidate to choose from")
    fitting = [item for item in summaries
               if max(item["delay_ratio"].values()) <= limit and item["leakage_ratio"]["ss"] <= bound]
    if not fitting:
        return None
    lowest = min(item["leakage_ratio"]["ss"] for item in fitting)
    near = [item for item in fitting if item["leakage_ratio"]["ss"] <= lowest * (1 + margin)]
    return min(near, key=lambda item: max(item["delay_ratio"].values()))


def nearest(summaries, bound, limit=DELAY_LIMIT):
    """Where no candidate meets both: the least leaky that meets the delay limit and the fastest that
    meets the leakage bound, either of which may be None."""
    fast = [item for item in summaries if max(item["delay_ratio"].values()) <= limit]
    frugal = [item for item in summaries if item["leakage_ratio"]["ss"] <= bound]
    return (min(fast, key=lambda item: item["leakage_ratio"]["ss"]) if fast else None,
            min(frugal, key=lambda item: max(item["delay_ratio"].values())) if frugal else None)


# STUDY

def study(folder=FOLDER, kit_netlist=KIT_NETLIST, workers=WORKERS):
    folder = Path(folder)
    if not Path(kit_netlist).is_file():
        raise SizingError(f"no {kit_netlist} (run make extract-kit first)")
    listed = list(CANDIDATES) + [TWIN]
    drawn = {candidate.label: candidate_cell(candidate) for candidate in listed}
    draw(list(drawn.values()), folder)

    jobs = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for corner in CORNERS:
            jobs[("kit", corner)] = pool.submit(bench_one, DLHQ_1, Path(kit_netlist), corner,
                                                folder / "runs" / KIT_CELL / corner, KIT_CELL)
            for label, cell in drawn.items():
                netlist = folder / "extracted" / f"{cell.name}.spice"
                jobs[(label, corner)] = pool.submit(bench_one, cell, netlist, corner, folder / "runs" / label / corner)
            for label in PAIR:
                netlist = folder / "extracted" / f"{drawn[label].name}.spice"
                jobs[("slow", label, corner)] = pool.submit(constraints, drawn[label], netlist, corner,
                                                            folder / "runs" / label / f"{corner}_constraints")
        outcomes = {key: job.result() for key, job in jobs.items()}

    kit = {corner: outcomes[("kit", corner)] for corner in CORNERS}
    results = {label: {corner: outcomes[(label, corner)] for corner in CORNERS} for label in drawn}
    slow = {label: {corner: outcomes[("slow", label, corner)] for corner in CORNERS} for label in PAIR}
    summaries = [summary(label, results[label], kit) for label in drawn]
    first = next(item for item in summaries if item["label"] == "first")
    bound = first["leakage_ratio"]["ss"]
    chosen = choose([item for item in summaries if item["label"] in {c.label for c in CANDIDATES}], bound)
    return {"kit": kit, "results": results, "slow": slow, "summaries": summaries, "bound": bound,
            "chosen": chosen, "listed": listed,
            "nearest": nearest(summaries, bound) if chosen is None else None}


# DOCUMENT

ARCS = ((("D", "rise"), "D to Q rise"), (("D", "fall"), "D to Q fall"),
        (("GATE", "rise"), "GATE to Q rise"), (("GATE", "fall"), "GATE to Q fall"))
STATES = ((0, 0), (0, 1), (1, 0), (1, 1))        # (D, stored Q)


def device_rows(candidate):
    cell = candidate_cell(candidate)
    rows = ["| device | type | drain | gate | source | W (um) | L (um) |", "|---|---|---|---|---|---|---|"]
    for stage in cell.stages:
        for device in stage.devices:
            rows.append(f"| {device.name} | {device.model} | {device.drain} | {device.gate} | {device.source} "
                        f"| {device.width:g} | {device.length:g} |")
    return rows


def section(found, command):
    kit, results, listed = found["kit"], found["results"], found["listed"]
    summaries = {item["label"]: item for item in found["summaries"]}
    lines = ["## Drawn candidates", "",
             "The builder draws devices from 0.15 um (Act.a) up, with the diffusion widened to 0.30 um only "
             "where a contact lands, so the storage loop can be narrow. Each candidate below is a complete "
             "latch drawn by the builder and extracted by `signoff extract`, as the library's cells are, and "
             "runs on the bench that signoff runs for peral_dlhq_1 (50 ps input ramp, 10 fF, the four hold "
             "states after a write). Leakage is the power drawn from VDD and from the high inputs, so the "
             "current into the NWell and the gate current count. sg13g2_dlhq_1 runs on the same bench from "
             f"its extracted netlist. GDS, netlists and runs stay in {FOLDER}/, made by `{command}`.", "",
             "With one GATE inverter, GATE and GATE_B clock both clocked inverters directly and GATE_BB is "
             "gone, which takes a stage out of the opening-edge path and an off PMOS (MP1) out of every hold "
             "state. Devices keep the first latch's names, so MN1 and MP1 are missing there.", "",
             "| candidate | change |", "|---|---|"]
    lines += [f"| {candidate.label} | {candidate.about} |" for candidate in listed]
    lines += ["", "### Delays and output edges", "",
              "Delays and edges in ps. The ratio is the worst arc against the kit's worst arc.", "",
              "| netlist | corner | " + " | ".join(name for _, name in ARCS) + " | worst | ratio | tr | tf |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for label, figures in [(KIT_CELL, kit[corner])] + [(c.label, results[c.label][corner]) for c in listed]:
            ratio = figures["tpd_ps"] / kit[corner]["tpd_ps"]
            arcs = " | ".join(f"{figures['arcs'][key]:.1f}" for key, _ in ARCS)
            lines.append(f"| {label} | {corner} | {arcs} | {figures['tpd_ps']:.1f} | {ratio:.2f} "
                         f"| {figures['tr_ps']:.1f} | {figures['tf_ps']:.1f} |")
    lines += ["", "### Hold-state leakage", "",
              "Leakage in pW with GATE low, each D and stored Q, and the mean against the kit's mean.", "",
              "| netlist | corner | D=0 Q=0 | D=0 Q=1 | D=1 Q=0 | D=1 Q=1 | mean | ratio |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for label, figures in [(KIT_CELL, kit[corner])] + [(c.label, results[c.label][corner]) for c in listed]:
            states = " | ".join(f"{figures['hold'][state]:.4g}" for state in STATES)
            lines.append(f"| {label} | {corner} | {states} | {figures['leakage_pw']:.4g} "
                         f"| {figures['leakage_pw'] / kit[corner]['leakage_pw']:.3f} |")
    lines += ["", "### One GATE inverter at a slow GATE slew", "",
              f"Setup and hold in ps of each D edge against the closing GATE edge, with D at "
              f"{FAST_DATA * 1000:g} ps and GATE at {FAST_DATA * 1000:g} ps and at {SLOW_GATE * 1000:g} ps "
              "(20 to 80 percent), found to 2 ps by the characteriser's search. A negative hold lets D move "
              "before GATE's 50 percent point.", "",
              "| candidate | corner | GATE slew (ps) | setup rise | setup fall | hold rise | hold fall | window |",
              "|---|---|---|---|---|---|---|---|"]
    for label in PAIR:
        for corner in CORNERS:
            values = found["slow"][label][corner]
            for gate_slew in (FAST_DATA, SLOW_GATE):
                figures = [values[(figure, edge, gate_slew)] * 1000 for figure in ("setup", "hold")
                           for edge in ("rise", "fall")]
                window = max(figures[0] + figures[2], figures[1] + figures[3])
                lines.append(f"| {label} | {corner} | {gate_slew * 1000:g} | "
                             + " | ".join(f"{value:.1f}" for value in figures) + f" | {window:.1f} |")
    lines += ["", slow_gate_finding(found["slow"]), ""]
    lines += choice_lines(found, summaries)
    return lines


def window(values, gate_slew):
    return max(values[("setup", edge, gate_slew)] + values[("hold", edge, gate_slew)] for edge in ("rise", "fall"))


def slow_gate_finding(slow):
    one, two = PAIR
    ss_one, ss_two = slow[one]["ss"], slow[two]["ss"]
    def when(setup):
        return f"{abs(setup) * 1000:.0f} ps {'before' if setup >= 0 else 'after'}"

    return (f"At the slowest GATE slew and ss, one GATE inverter needs a rising D to arrive "
            f"{when(ss_one[('setup', 'rise', SLOW_GATE)])} GATE's 50 percent point, and two inverters "
            f"{when(ss_two[('setup', 'rise', SLOW_GATE)])} it, "
            "because GATE then clocks both clocked inverters along its own slow edge instead of through the sharp "
            "edges of two inverters. The window in which D must be steady is "
            f"{window(ss_one, SLOW_GATE) * 1000:.1f} ps against {window(ss_two, SLOW_GATE) * 1000:.1f} ps, and "
            f"{window(ss_one, FAST_DATA) * 1000:.1f} against {window(ss_two, FAST_DATA) * 1000:.1f} ps at the fastest "
            "slew, so the overlap of the two phases moves the point at which D is sampled but does not stop the "
            "latch from capturing it. The characteriser's setup and hold tables carry both slews.")


def choice_lines(found, summaries):
    chosen, bound = found["chosen"], found["bound"]
    lines = ["### Choice", ""]
    rule = (f"The drawn latch is the candidate with the least hold leakage at ss among those whose worst arc "
            f"is within {DELAY_LIMIT:g} times the kit's at tt and ss and whose hold leakage at ss is at most "
            f"the first latch's ({bound:.3f} of the kit's). Leakage within {NEAR * 100:g} percent of the least "
            "counts as equal, and the smaller worst arc decides.")
    if chosen is None:
        fast, frugal = found["nearest"]
        words = [rule, "No candidate meets both."]
        if fast:
            words.append(f"{fast['label']} meets the delay limit and leaks {fast['leakage_ratio']['ss']:.3f} of the "
                         "kit's at ss.")
        if frugal:
            words.append(f"{frugal['label']} meets the leakage bound and its worst arc is "
                         f"{max(frugal['delay_ratio'].values()):.2f} times the kit's.")
        return lines + [" ".join(words), ""]
    candidate = next(item for item in found["listed"] if item.label == chosen["label"])
    lines += [rule, "",
              f"We draw **{candidate.label}** ({candidate.about}). Its worst arc is "
              f"{chosen['delay_ratio']['tt']:.2f} times the kit's at tt and {chosen['delay_ratio']['ss']:.2f} at ss, "
              f"and it leaks {chosen['leakage_ratio']['tt']:.3f} of the kit's hold leakage at tt and "
              f"{chosen['leakage_ratio']['ss']:.3f} at ss, {chosen['leakage_ratio']['ss'] / STRETCH:.2f} times the "
              f"stretch of a tenth.", "", "Its devices:", ""]
    lines += device_rows(candidate)
    lines.append("")
    return lines


def same_devices(first, second):
    """Two latch descriptions with the same devices, nets and sizes, whatever their names."""
    def devices(cell):
        return sorted(repr(device) for stage in cell.stages for device in stage.devices)
    return devices(first) == devices(second)


def drawn_failures(found, library=DLHQ_1):
    """The library's latch must be the candidate that the study chooses."""
    chosen = found["chosen"]
    if chosen is None:
        return []
    candidate = next(item for item in found["listed"] if item.label == chosen["label"])
    if not same_devices(candidate_cell(candidate), library):
        return [f"{library.name} in peral/cells.py is not the drawn candidate that the study chooses "
                f"({candidate.label})"]
    return []


# SECOND SIMULATION

DECK_EDGES = (("d_rise", ("D", "rise")), ("d_fall", ("D", "fall")), ("gate_rise", ("GATE", "rise")),
              ("gate_fall", ("GATE", "fall")))
CROSS_TOLERANCE = 0.03


def cross_check(found, decks, tolerance=CROSS_TOLERANCE):
    """The chosen candidate's bench figures against the study's own hold and delay decks on the
    library's extracted latch, which is drawn from the same description. decks maps a corner to
    (hold power in W by (D, Q), delay in s by edge). Returns (rows, failures)."""
    chosen = found["chosen"]
    if chosen is None:
        return [], []
    rows, failures = [], []
    for corner in CORNERS:
        ours = found["results"][chosen["label"]][corner]
        hold, delays = decks[corner]
        pairs = [(f"{pin} to Q {edge}", ours["arcs"][(pin, edge)], delays[name] * 1e12)
                 for name, (pin, edge) in DECK_EDGES]
        pairs.append(("hold mean", ours["leakage_pw"], sum(hold.values()) / len(hold) * 1e12))
        for figure, bench_value, deck_value in pairs:
            ratio = bench_value / deck_value
            rows.append((corner, figure, bench_value, deck_value, ratio))
            if abs(ratio - 1) > tolerance:
                failures.append(f"{figure} at {corner}: bench {bench_value:.4g} against deck {deck_value:.4g}, "
                                f"more than {tolerance * 100:g} percent apart")
    return rows, failures


def cross_lines(rows, command):
    lines = ["### Second simulation", "",
             "The chosen candidate's bench figures are compared with the study's own decks (an operating point "
             "for each hold state, one transient for the four arcs) on build/extracted/peral_dlhq_1.spice, the "
             f"library's latch drawn from the same description. The study fails past "
             f"{CROSS_TOLERANCE * 100:g} percent. Made by `{command}`.", "",
             "| corner | figure | bench | deck | ratio |", "|---|---|---|---|---|"]
    for corner, figure, bench_value, deck_value, ratio in rows:
        lines.append(f"| {corner} | {figure} | {bench_value:.4g} | {deck_value:.4g} | {ratio:.3f} |")
    return lines + [""]
