import json
import os
import re
from pathlib import Path

import pytest

from peral.cells import CMP_1
from peral.characterise import arcs, mirrored, table_task
from peral.liberty import parse
from peral.simulation import CAPACITANCE_POINT, CORNERS, LOADS, SLEWS
from spice_runs import ngspice, printed

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / f"{CMP_1.name}.spice"
CHARACTERISED = ROOT / "build" / "char" / "tt" / f"{CMP_1.name}.json"
LIBERTY = ROOT / "build" / "lib" / "peral_tt.lib"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
VDD = CORNERS["tt"]["vdd"]
SIDES = ({"S": 0, "SN": 1}, {"S": 1, "SN": 0})


def own_capacitances(folder):
    """DN's capacitance in fF while it rises and while it falls, with D moving the other way, from a
    deck of our own at the capacitance point's slew and load: the charge that DN's source gives, over
    the swing, as the mean over the side states. Each side state has its own instance and sources."""
    slew, load = SLEWS[CAPACITANCE_POINT[0]], LOADS[CAPACITANCE_POINT[1]]
    ramp = slew / 0.6
    start, settle = 0.3, 4.0
    back = start + ramp + settle
    end = back + ramp + settle
    ports = re.search(rf"^\.subckt\s+{CMP_1.name}\s+(.*)$", NETLIST.read_text(), re.MULTILINE).group(1).split()
    lines = ["* complement line charge of the compare cell",
             ".lib cornerMOSlv.lib mos_tt",
             ".temp 25",
             f".include {NETLIST}",
             f"vdd vdd 0 {VDD}",
             "vss vss 0 0"]
    for number, side in enumerate(SIDES):
        nodes = {port: port.lower() if port in ("VDD", "VSS") else f"{port.lower()}{number}" for port in ports}
        lines += [f"vd{number} d{number} 0 pwl(0 0 {start}n 0 {start + ramp:.6g}n {VDD} {back:.6g}n {VDD} "
                  f"{back + ramp:.6g}n 0)",
                  f"vdn{number} dn{number} 0 pwl(0 {VDD} {start}n {VDD} {start + ramp:.6g}n 0 {back:.6g}n 0 "
                  f"{back + ramp:.6g}n {VDD})",
                  f"vs{number} s{number} 0 {VDD * side['S']}",
                  f"vsn{number} sn{number} 0 {VDD * side['SN']}",
                  f"xcmp{number} {' '.join(nodes[port] for port in ports)} {CMP_1.name}",
                  f"cload{number} y{number} 0 {load}p"]
    lines += [".control", "set num_threads=1", f"tran 0.5p {end:.6g}n"]
    for number in range(len(SIDES)):
        lines += [f"meas tran falling{number} integ i(vdn{number}) from=0 to={back - settle / 2:.6g}n",
                  f"meas tran rising{number} integ i(vdn{number}) from={back - settle / 2:.6g}n to={end:.6g}n"]
    lines += ["quit", ".endc", ".end"]

    values = printed(ngspice("\n".join(lines) + "\n", folder),
                     [f"{name}{number}" for name in ("rising", "falling") for number in range(len(SIDES))])
    charges = {name: [values[f"{name}{number}"] * 1e15 for number in range(len(SIDES))]
               for name in ("rising", "falling")}
    # a source that gives charge carries a negative current
    return {"rise_capacitance": -sum(charges["rising"]) / len(SIDES) / VDD,
            "fall_capacitance": sum(charges["falling"]) / len(SIDES) / VDD}


def liberty_pin(name):
    library = parse(LIBERTY.read_text())
    cell, = [group for group in library["groups"] if group["name"] == "cell" and group["args"] == [CMP_1.name]]
    pin, = [group for group in cell["groups"] if group["name"] == "pin" and group["args"] == [name]]
    return {key: float(pin["attributes"][key]) * 1000 for key in ("rise_capacitance", "fall_capacitance")}


def test_complement_line_charge_by_own_transient(tmp_path):
    own = own_capacitances(tmp_path / "own")

    # DN is never driven as an arc of its own, so its charge comes from D's runs, read the other way
    runs = []
    for number, arc in enumerate(arc for arc in arcs(CMP_1) if arc["pin"] == "D"):
        result = table_task((CMP_1.name, "tt", str(NETLIST), arc, str(tmp_path / f"arc{number}"),
                             [CAPACITANCE_POINT]))
        runs.append(mirrored(result))
    assert [run["arc"]["side"] for run in runs] == list(SIDES)
    ours = {f"{edge}_capacitance": sum(run["table"][0][f"charge_{edge}"] for run in runs) / len(runs) / VDD * 1e15
            for edge in ("rise", "fall")}

    pins = json.loads(CHARACTERISED.read_text())["pins"]
    liberty = liberty_pin("DN")
    for key in own:
        assert ours[key] == pytest.approx(own[key], rel=0.03), key
        assert pins["DN"][key] * 1000 == pytest.approx(ours[key], rel=0.01), key
        assert liberty[key] == pytest.approx(pins["DN"][key] * 1000, rel=0.001), key
        # D's figure lies well away from DN's, so taking D's own charge for DN would fail as well
        assert abs(pins["D"][key] * 1000 - own[key]) > 0.1 * own[key], key
