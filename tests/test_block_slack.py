import bisect
import re
from pathlib import Path

import pytest

from peral import block_timing

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "build" / "lib" / "peral_tt.lib"
CLOCK_TO_Q = 0.154252     # ns; fastest CLK to Q of sg13g2_dfrbpq_1 at tt, as cited in regfile.sdc
SKEW = 0.05               # ns
TOLERANCE = 0.002         # ns; swapping both edges moves the hand slack by 3.1 ps at tt

ROW = re.compile(r"^\s+(?:\d+\s+(?P<cap>\d+\.\d+)\s+)?(?P<slew>\d+\.\d+)\s+(?P<delay>-?\d+\.\d+)\s+-?\d+\.\d+ "
                 r"(?P<edge>[\^v]) (?P<pin>\S+) \((?P<cell>\w+)\)$")
LABEL = re.compile(r"^\s+-?\d+\.\d+\s+-?\d+\.\d+\s+(?:[\^v] )?[A-Za-z].*$")
TOTAL = re.compile(r"^\s+(-?\d+\.\d+)\s+(data arrival time|data required time|slack) ?(\((MET|VIOLATED)\))?$")
HEADING = ("Startpoint: ", "Endpoint: ", "Path Group: ", "Path Type: ", "Fanout ")
DELAY = {"^": "cell_rise", "v": "cell_fall"}
CONSTRAINT = {"^": "rise_constraint", "v": "fall_constraint"}
HOLD = {"^": "hold_rising", "v": "hold_falling"}
OTHER = {"^": "v", "v": "^"}


# LOG
def hold_path(log):
    section = log.split("== input latches\n")[1].split("\n== ")[0]
    paths = [text for text in re.split(r"(?m)^(?=Startpoint: )", section) if "Path Type: min\n" in text]
    if len(paths) != 1:
        raise ValueError(f"the input latches section holds {len(paths)} hold paths")
    return paths[0]


def read_path(text):
    """Pin rows of the data and clock halves of a path report, and its slack."""
    halves = ([], [])
    totals = {}
    for line in text.splitlines():
        if not line.strip() or set(line.strip()) == {"-"} or line.startswith(HEADING):
            continue
        row = ROW.match(line)
        total = TOTAL.match(line)
        if row:
            fields = row.groupdict()
            fields.update({key: float(fields[key]) for key in ("slew", "delay")}, cap=float(fields["cap"] or 0))
            halves["data arrival time" in totals].append(fields)
        elif total:
            totals.setdefault(total.group(2), float(total.group(1)))
        elif not LABEL.match(line):
            raise ValueError(f"path line cannot be parsed: {line.strip()}")

    data, clock = halves
    endpoint = re.search(r"^Endpoint: (u_\w+_l\d*) ", text, re.MULTILINE)
    if not endpoint or "slack" not in totals:
        raise ValueError("the path names no input latch or reports no slack")
    latch = endpoint.group(1)
    shapes = [([row["cell"] for row in data], ["in"] + ["peral_inv_1"] * 4 + ["peral_dlhq_1"]),
              ([row["cell"] for row in clock], ["in", "peral_inv_4", "peral_inv_4", "peral_dlhq_1"]),
              ([data[0]["pin"], data[-1]["pin"]], [data[0]["pin"], f"{latch}/D"]),
              ([row["pin"] for row in clock], ["CLK", "u_clk_n/A", "u_clk_n/Y", f"{latch}/GATE"])]
    for found, expected in shapes:
        if found != expected:
            raise ValueError(f"the hold path runs through {found}, not {expected}")
    if not re.fullmatch(r"WE|WADDR\[\d\]|WDATA\[\d\]", data[0]["pin"]):
        raise ValueError(f"the hold path starts at {data[0]['pin']}, not at a write port")
    return data, clock, totals["slack"]


# LIBERTY
def liberty_table(text, cell, name, timing_type=None):
    """A table of a cell as ({variable: index}, values), with the variables named by its template."""
    body = re.search(rf"\bcell \({cell}\) \{{(.*?)(?=\bcell \(|\Z)", text, re.DOTALL)
    if body and timing_type:
        body = re.search(rf"timing_type : {timing_type};(.*?)(?=timing_type|internal_power|\Z)", body.group(1),
                         re.DOTALL)
    table = body and re.search(rf"\b{name} \((\w+)\) \{{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);"
                               rf"\s*values \(([^;]*)\);", body.group(1))
    template = table and re.search(rf"lu_table_template \({table.group(1)}\) \{{\s*variable_1 : (\w+);"
                                   rf"\s*variable_2 : (\w+);", text)
    if not template:
        raise ValueError(f"{cell} has no {name} table" + (f" in {timing_type}" if timing_type else ""))

    def numbers(line):
        return [float(value) for value in line.split(",")]

    indices = {template.group(1): numbers(table.group(2)), template.group(2): numbers(table.group(3))}
    return indices, [numbers(row) for row in re.findall(r'"([^"]*)"', table.group(4))]


def interpolate(table, **point):
    """Bilinear in the table's two indices, and extrapolated linearly beyond them, as OpenSTA does."""
    indices, values = table
    if set(point) != set(indices):
        raise ValueError(f"the table is indexed by {list(indices)}, not {list(point)}")
    first, second = [(index, point[variable]) for variable, index in indices.items()]

    def position(axis, value):
        lower = max(0, min(len(axis) - 2, bisect.bisect_right(axis, value) - 1))
        return lower, (value - axis[lower]) / (axis[lower + 1] - axis[lower])

    row, down = position(*first)
    column, across = position(*second)
    top = values[row][column] + across * (values[row][column + 1] - values[row][column])
    bottom = values[row + 1][column] + across * (values[row + 1][column + 1] - values[row + 1][column])
    return top + down * (bottom - top)


# HAND CALCULATION
def inverter_delay(liberty, input_row, output_row, swap):
    edge = OTHER[output_row["edge"]] if swap else output_row["edge"]
    table = liberty_table(liberty, output_row["cell"], DELAY[edge])
    return interpolate(table, input_net_transition=input_row["slew"],
                       total_output_net_capacitance=output_row["cap"])


def hand_terms(data, clock, liberty, swap_delay=False, swap_hold=False):
    """Arrival and required terms of the hold check in ns, keyed by name."""
    arrival = {"input delay": CLOCK_TO_Q - SKEW}
    for input_row, output_row in (data[1:3], data[3:5]):
        arrival[output_row["pin"].split("/")[0]] = inverter_delay(liberty, input_row, output_row, swap_delay)
    arrival["data wires"] = sum(row["delay"] for row in data[1::2])

    # The latch closes as GATE falls, so the clock edge picks the hold group and D picks its table.
    latch_d, gate = data[-1], clock[-1]
    d_edge = OTHER[latch_d["edge"]] if swap_hold else latch_d["edge"]
    hold = liberty_table(liberty, "peral_dlhq_1", CONSTRAINT[d_edge], HOLD[gate["edge"]])
    required = {"u_clk_n": inverter_delay(liberty, clock[1], clock[2], swap_delay),
                "clock wires": clock[1]["delay"] + gate["delay"],
                "hold": interpolate(hold, constrained_pin_transition=latch_d["slew"],
                                    related_pin_transition=gate["slew"])}
    return arrival, required


def slack(arrival, required):
    return sum(arrival.values()) - sum(required.values())


def doubled(terms, *names):
    return {name: value * (2 if name in names else 1) for name, value in terms.items()}


def agrees(hand, reported):
    return abs(hand - reported) <= TOLERANCE


# RUN
@pytest.fixture(scope="module")
def run(tmp_path_factory):
    for path in (ROOT / block_timing.DATABASE, ROOT / block_timing.NETLIST, LIBERTY):
        assert path.is_file(), f"{path} is missing (make block)"
    with pytest.MonkeyPatch.context() as patch:
        for variable in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
            patch.delenv(variable, raising=False)
        log = block_timing.run("tt", tmp_path_factory.mktemp("timing"))
    figures, _ = block_timing.read_report(log)
    return log, figures["hold_slack_ns"], LIBERTY.read_text()


def test_worst_hold_path_ends_at_an_input_latch(run):
    log, reported, _ = run
    path = hold_path(log)
    *_, path_slack = read_path(path)
    assert path_slack == pytest.approx(reported, abs=5e-5)
    assert re.search(rf" {CLOCK_TO_Q - SKEW:.4f} [\^v] input external delay\n", path)


def test_hand_slack_matches_the_log(run):
    log, reported, liberty = run
    data, clock, _ = read_path(hold_path(log))
    arrival, required = hand_terms(data, clock, liberty)
    print({**arrival, **required}, slack(arrival, required), reported)
    assert agrees(slack(arrival, required), reported)


def test_other_edges_and_doubled_terms_miss_the_log(run):
    log, reported, liberty = run
    data, clock, _ = read_path(hold_path(log))
    arrival, required = hand_terms(data, clock, liberty)
    inverters = [row["pin"].split("/")[0] for row in data[2:5:2]]
    variants = {
        "swapped delays and hold": slack(*hand_terms(data, clock, liberty, swap_delay=True, swap_hold=True)),
        "swapped hold": slack(*hand_terms(data, clock, liberty, swap_hold=True)),
        "doubled data inverters": slack(doubled(arrival, *inverters), required),
        "doubled clock inverter": slack(arrival, doubled(required, "u_clk_n")),
        "doubled hold": slack(arrival, doubled(required, "hold")),
    }
    print(variants)
    assert not [name for name, value in variants.items() if agrees(value, reported)]


@pytest.mark.parametrize("offset, expected", [(0.0019, True), (-0.0019, True), (0.0021, False), (-0.0021, False)])
def test_tolerance_edges(offset, expected):
    assert agrees(0.0544 + offset, 0.0544) is expected


# BROKEN INPUTS
@pytest.mark.parametrize("old, new, message", [
    ("   library hold time", " ~ library hold time", "cannot be parsed"),
    (" v u_clk_n/Y (peral_inv_4)", " v u_clk_n/Y peral_inv_4", "cannot be parsed"),
    ("slack (MET)", "slack (OK)", "cannot be parsed"),
])
def test_garbled_path_fails(run, old, new, message):
    path = hold_path(run[0])
    assert old in path
    with pytest.raises(ValueError, match=re.escape(message)):
        read_path(path.replace(old, new, 1))


def test_path_missing_an_inverter_fails(run):
    lines = hold_path(run[0]).splitlines()
    kept = [line for line in lines if not re.search(r" u_\w+_d\d?/[AY] ", line)]
    assert len(kept) == len(lines) - 2
    with pytest.raises(ValueError, match="runs through"):
        read_path("\n".join(kept))


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_falling;", "timing_type : hold_other;", "_constraint table in hold_falling"),
    ("cell_fall (delay_7x7)", "cell_fall_x (delay_7x7)", "no cell_fall table"),
    ("variable_1 : constrained_pin_transition;", "variable_1 : related_pin_transition;", "indexed by"),
])
def test_missing_table_fails(run, old, new, message):
    log, _, liberty = run
    data, clock, _ = read_path(hold_path(log))
    assert old in liberty
    with pytest.raises(ValueError, match=re.escape(message)):
        hand_terms(data, clock, liberty.replace(old, new), swap_delay=True, swap_hold=True)
