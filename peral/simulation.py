import os
import re
import shutil
import subprocess
from pathlib import Path

from peral.cells import CELLS

# KIT GRID AND THRESHOLDS
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)      # ns, 20 to 80 percent
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)             # pF
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
DELAY_LEVEL = 0.5
CAPACITANCE_POINT = (1, 0)       # the grid point whose input charge gives the pin capacitance
LEVEL_SHARE = 0.1                # a tie output within this share of the supply of its level

CORNERS = {
    "tt": {"section": "mos_tt", "vdd": 1.2, "temp": 25.0},
    "ss": {"section": "mos_ss", "vdd": 1.08, "temp": 125.0},
}

START = 0.1                      # ns before the first input edge
SETTLE = 2.0                     # ns after an input ramp, plus SETTLE_PER_PF times the load
SETTLE_PER_PF = 50.0
QUIET = 0.5                      # ns at the end of a window where the static current is read
STEP_MAX = 0.02                  # ns
STEP_MIN = 0.001

MODELS = "cornerMOSlv.lib"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
RESULT = re.compile(r"^(r\d+_\w+)\s*=\s*(\S+)", re.MULTILINE)


class CharacteriseError(Exception):
    pass


# NETLIST

def read_netlist(path, cell):
    """Ports of the cell's subcircuit in an extracted netlist. Fails on anything it cannot use."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no extracted netlist (run signoff extract first)")
    text = path.read_text(errors="replace")
    header = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not header:
        raise CharacteriseError(f"{path}: no .subckt {cell.name}")
    ports = header.group(1).split()
    if sorted(ports) != sorted(cell.pins):
        raise CharacteriseError(f"{path}: ports {' '.join(ports)} are not the pins {' '.join(cell.pins)}")
    body = text[header.end():]
    end = re.search(r"^\.ends", body, re.MULTILINE | re.IGNORECASE)
    if not end:
        raise CharacteriseError(f"{path}: .subckt {cell.name} has no .ends")
    if not re.search(r"^[xm]\S*\s", body[:end.start()], re.MULTILINE | re.IGNORECASE):
        raise CharacteriseError(f"{path}: .subckt {cell.name} holds no device")
    return ports



# DECKS

def window(slew, load, drive=1.0):
    """Time from one input edge to the next: the ramp, then long enough for an output of the given
    drive (relative to the core cells') to settle under the load."""
    return slew / (SLEW_HIGH - SLEW_LOW) + SETTLE + SETTLE_PER_PF * load / drive


def step(load):
    """Time step: fine where a light load makes the output edge fast, coarse under a heavy one."""
    return min(STEP_MAX, max(STEP_MIN, (0.02 + 5.0 * load) / 20))


def deck_header(cell, netlist, corner, title):
    settings = CORNERS[corner]
    return [
        f"* {cell.name} {title} at {corner}",
        f".lib {MODELS} {settings['section']}",
        f".temp {settings['temp']}",
        f".include {Path(netlist).resolve()}",
        f".param vsupply={settings['vdd']}",
        "vvdd VDD 0 {vsupply}",
        "vvss VSS 0 0",
    ]


def timing_deck(cell, ports, netlist, corner, arc, points, scale=1):
    """One deck for a whole table: the input rises, then falls, at every grid point. scale widens
    the time step."""
    vdd = CORNERS[corner]["vdd"]
    pin, output = arc["pin"], arc["output"]
    lines = deck_header(cell, netlist, corner, f"{pin} to {output}")
    lines += [".param ramp=0.1n t1=0.1n t2=1n t3=2n load=1f",
              f"vin {pin} 0 pwl(0 0 {{t1}} 0 {{t1+ramp}} {{vsupply}} {{t2}} {{vsupply}} {{t2+ramp}} 0)"]
    # the other line of a pair moves at the same time the other way
    if arc.get("partner"):
        lines.append(f"vpartner {arc['partner']} 0 pwl(0 {{vsupply}} {{t1}} {{vsupply}} {{t1+ramp}} 0 "
                     f"{{t2}} 0 {{t2+ramp}} {{vsupply}})")
    for name, value in arc["side"].items():
        lines.append(f"vside_{name} {name} 0 {vdd if value else 0}")
    lines += [f"xcell {' '.join(ports)} {cell.name}", f"cload {output} 0 {{load}}", ".control",
              "set num_threads=1"]
    first, second = ("fall", "rise") if arc["inverting"] else ("rise", "fall")
    for index, (i, j) in enumerate(points):
        slew, load = SLEWS[i], LOADS[j]
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        span = window(slew, load, cell.drive)
        t1 = START
        t2 = t1 + span
        t3 = t2 + span
        tag = f"r{index}"
        lines += [
            f"alterparam ramp={ramp:.6g}n",
            f"alterparam t1={t1:.6g}n",
            f"alterparam t2={t2:.6g}n",
            f"alterparam t3={t3:.6g}n",
            f"alterparam load={load * 1000:.6g}f",
            "reset",
            f"tran {step(load) * scale:.6g}n {t3:.6g}n",
        ]
        for edge, out_edge, begin, end in (("rise", first, t1, t2), ("fall", second, t2, t3)):
            low, high, middle = SLEW_LOW * vdd, SLEW_HIGH * vdd, DELAY_LEVEL * vdd
            start, finish = (low, high) if out_edge == "rise" else (high, low)
            lines += [
                f"meas tran {tag}_delay_{out_edge} trig v({pin}) val={middle} {edge}=1 "
                f"targ v({output}) val={middle} {out_edge}=1",
                f"meas tran {tag}_slew_{out_edge} trig v({output}) val={start} {out_edge}=1 "
                f"targ v({output}) val={finish} {out_edge}=1",
                f"meas tran {tag}_supply_{out_edge} integ i(vvdd) from={begin:.6g}n to={end:.6g}n",
                f"meas tran {tag}_static_{out_edge} avg i(vvdd) from={end - QUIET:.6g}n to={end:.6g}n",
                f"meas tran {tag}_input_{edge} integ i(vin) from={begin:.6g}n to={end:.6g}n",
            ]
            if arc.get("partner"):
                lines.append(f"meas tran {tag}_partner_{edge} integ i(vpartner) from={begin:.6g}n to={end:.6g}n")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING

def run(deck, folder):
    """ngspice on one deck in its own folder, one thread, with the kit's models. Returns its results."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    if not SPICEINIT.is_file():
        raise CharacteriseError(f"{SPICEINIT}: the kit's ngspice set-up is missing")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    # This machine's default PDK is another kit, and the kit's .spiceinit finds its models through it.
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode != 0:
        raise CharacteriseError(f"{folder}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.search(r"\b(error|could not find|failed)\b", line, re.IGNORECASE) and "meas" not in line:
            raise CharacteriseError(f"{folder}: ngspice says: {line.strip()}")
    values = {}
    for name, value in RESULT.findall(log):
        try:
            values[name] = float(value)
        except ValueError:
            raise CharacteriseError(f"{folder}: unreadable result {name} = {value}") from None
    return values


def need(values, name, folder):
    if name not in values:
        raise CharacteriseError(f"{folder}: no result for {name}, so a measurement failed")
    return values[name]


def output_figures(values, tag, vdd, span, load, folder):
    """Delay, slew and internal energy of both output edges of one grid point's run."""
    point = {}
    for out_edge in ("rise", "fall"):
        supply = -need(values, f"{tag}_supply_{out_edge}", folder)
        static = -need(values, f"{tag}_static_{out_edge}", folder)
        energy = vdd * (supply - static * span * 1e-9)
        if out_edge == "rise":
            energy -= load * 1e-12 * vdd * vdd
        point[f"delay_{out_edge}"] = need(values, f"{tag}_delay_{out_edge}", folder) * 1e9
        point[f"slew_{out_edge}"] = need(values, f"{tag}_slew_{out_edge}", folder) * 1e9
        point[f"energy_{out_edge}"] = energy * 1e12
    return point


GRID = tuple((i, j) for i in range(len(SLEWS)) for j in range(len(LOADS)))
GRID_CORNERS = ((0, 0), (0, len(LOADS) - 1), (len(SLEWS) - 1, 0), (len(SLEWS) - 1, len(LOADS) - 1))


def table_task(task):
    """The arc's figures at the given grid points (default: the whole grid) and time step scale, in
    the points' order."""
    cell_name, corner, netlist, arc, folder, *rest = task
    points = rest[0] if rest else GRID
    scale = rest[1] if len(rest) > 1 else 1
    cell = CELLS[cell_name]
    ports = read_netlist(netlist, cell)
    values = run(timing_deck(cell, ports, netlist, corner, arc, points, scale), folder)
    vdd = CORNERS[corner]["vdd"]
    table = []
    for index, (i, j) in enumerate(points):
        slew, load = SLEWS[i], LOADS[j]
        span = window(slew, load, cell.drive)
        tag = f"r{index}"
        point = output_figures(values, tag, vdd, span, load, folder)
        for edge in ("rise", "fall"):
            charge = -need(values, f"{tag}_input_{edge}", folder)
            point[f"charge_{edge}"] = charge * (1 if edge == "rise" else -1)
            # the partner falls while the pin rises
            if arc.get("partner"):
                other = "fall" if edge == "rise" else "rise"
                charge = -need(values, f"{tag}_partner_{edge}", folder)
                point[f"partner_charge_{other}"] = charge * (1 if other == "rise" else -1)
        table.append(point)
    return {"arc": arc, "table": table}
