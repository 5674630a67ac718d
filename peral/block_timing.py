import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "block/regfile/timing.tcl"
EXTRACTION = "block/regfile/extract.tcl"
DATABASE = "build/block/regfile.odb"
NETLIST = "build/block/regfile_routed.v"
SDC = "block/regfile/regfile.sdc"
CORNERS = ("tt", "ss")

# LOG FORMAT
SECTIONS = ("parasitics", "checks", "setup", "hold", "worst paths", "input latches", "clock gates",
            "storage latches", "read data", "match", "end")
PATH_SECTIONS = {"worst paths": ("min", "max"), "input latches": ("min", "max"), "clock gates": ("min", "max"),
                 "storage latches": ("min", "max"), "read data": ("max",), "match": ("max",)}
ANNOTATED = ["Found 0 unannotated drivers.", "Found 0 partially unannotated drivers."]
HEADER = re.compile(r"^== (.+)$")
SLACK = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")
PATH_TYPE = re.compile(r"^Path Type: (min|max)$")
PATH_SLACK = re.compile(r"^\s+(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
TROUBLE = re.compile(r"^\[(ERROR|WARNING) |^(Error|Warning)( \d+)?:")
DETACHED = re.compile(r"^Warning 1651: \S+ line \d+, \S+ not connected to net \S+\.$")
FIGURES = {"setup": ("setup_slack_ns", "max"), "hold": ("hold_slack_ns", "min")}


class TimingError(Exception):
    pass


# READER
def split_sections(text, planted=0):
    """The log's lines grouped under its '== NAME' headers, in order. A netlist with planted cells
    may leave pins of the SPEF off the net that it splits."""
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        if TROUBLE.search(line) and not (planted and DETACHED.match(line)):
            raise TimingError(f"line {number} of the log reports a problem: {line.strip()}")
        header = HEADER.match(line)
        if header:
            current = header.group(1)
            if current not in SECTIONS:
                raise TimingError(f"line {number}: unknown section '{current}'")
            if current in found:
                raise TimingError(f"line {number}: section '{current}' appears twice")
            found[current] = []
        elif current is not None and line.strip():
            found[current].append((number, line))
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise TimingError(f"the log has no section {', '.join(repr(name) for name in missing)}")
    order = list(found)
    if order != list(SECTIONS):
        raise TimingError(f"the log's sections are out of order: {', '.join(order)}")
    return found


def worst_slack(lines, section, kind):
    values = []
    for number, line in lines:
        match = SLACK.match(line.strip())
        if not match:
            raise TimingError(f"line {number} of section '{section}' cannot be parsed: {line.strip()}")
        if match.group(1) != kind:
            raise TimingError(f"line {number}: section '{section}' holds the {match.group(1)} slack")
        values.append(float(match.group(2)))
    if len(values) != 1:
        raise TimingError(f"section '{section}' holds {len(values)} worst slacks, not one")
    return values[0]


def check_paths(lines, section, kinds):
    """{min or max: slack} of a section's paths, which must be exactly one of each kind asked for."""
    types = []
    slacks = []
    for _, line in lines:
        match = PATH_TYPE.match(line.strip())
        if match:
            types.append(match.group(1))
        match = PATH_SLACK.match(line)
        if match:
            slacks.append(float(match.group(1)))
    if len(slacks) != len(types) or sorted(types) != sorted(kinds):
        raise TimingError(f"section '{section}' should report a {' and a '.join(kinds)} path with their slacks, "
                          f"and holds {len(types)} paths and {len(slacks)} slacks")
    return dict(zip(types, slacks))


def check_annotation(lines, planted):
    """Every net carries parasitics, except that a netlist with planted cells leaves their output nets
    bare and the one net that they split partly annotated."""
    expected = ANNOTATED if not planted else [f"Found {planted} unannotated drivers.",
                                              "Found 1 partially unannotated drivers."]
    annotation = [line.strip() for _, line in lines]
    if annotation != expected:
        raise TimingError(f"parasitics are not annotated as expected ({' '.join(expected)}): "
                          f"{' '.join(annotation) or 'no report'}")


def read_report(text, planted=0):
    """setup_slack_ns and hold_slack_ns from a log of timing.tcl, and the slack of each section's paths,
    after checking every section. planted is the number of cells that a test patch added."""
    found = split_sections(text, planted)
    check_annotation(found["parasitics"], planted)
    if found["checks"]:
        number, line = found["checks"][0]
        raise TimingError(f"check_setup reports a problem at line {number}: {line.strip()}")
    paths = {section: check_paths(found[section], section, kinds) for section, kinds in PATH_SECTIONS.items()}
    if found["end"]:
        number, line = found["end"][0]
        raise TimingError(f"line {number} follows the end of the report: {line.strip()}")
    figures = {name: worst_slack(found[section], section, kind) for section, (name, kind) in FIGURES.items()}
    return figures, paths


def read_log(text):
    """setup_slack_ns and hold_slack_ns of the product's run."""
    return read_report(text)[0]


def printed(figures):
    return "\n".join(f"{name} = {value:.6f}" for name, value in figures.items())


# RUN
def liberty_conditions(path):
    text = path.read_text()
    values = {}
    for key in ("nom_voltage", "nom_temperature"):
        match = re.search(rf"^\s*{key}\s*:\s*(-?[\d.]+)\s*;", text, re.MULTILINE)
        if not match:
            raise TimingError(f"{path} states no {key}")
        values[key] = float(match.group(1))
    return values


def choose_corner(requested):
    signoff = os.environ.get("SIGNOFF_CORNER")
    if requested and signoff and requested != signoff:
        raise TimingError(f"--corner {requested} differs from SIGNOFF_CORNER {signoff}")
    corner = requested or signoff
    if corner not in CORNERS:
        raise TimingError(f"the corner is {corner!r}, not one of {', '.join(CORNERS)} (give --corner or SIGNOFF_CORNER)")
    return corner


def check_inputs(corner, files):
    for path in files:
        if not Path(path).is_file():
            raise TimingError(f"{path} is missing")
    liberty = ROOT / "build" / "lib" / f"peral_{corner}.lib"
    if not liberty.is_file():
        raise TimingError(f"{liberty} is missing")
    conditions = liberty_conditions(liberty)
    for variable, key in (("SIGNOFF_VDD", "nom_voltage"), ("SIGNOFF_TEMP", "nom_temperature")):
        if os.environ.get(variable) and abs(float(os.environ[variable]) - conditions[key]) > 1e-6:
            raise TimingError(f"{variable} is {os.environ[variable]}, and {liberty.name} has {key} {conditions[key]:g}")


def execute(name, arguments, environment, output):
    """Run a tool from the project's root with its output in a file, and stop on a non-zero exit."""
    found = shutil.which(name)
    if not found:
        raise TimingError(f"{name} is not on PATH")
    result = subprocess.run([found, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True)
    output.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise TimingError(f"{name} exited with {result.returncode}:\n{tail}")


def extract(corner, folder):
    """Parasitics of the routed database by OpenRCX with the platform's rules, as a SPEF in folder."""
    if not os.environ.get("FLOW_HOME"):
        raise TimingError("FLOW_HOME is not set, so the platform's RC rules cannot be found")
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    for path in (platform / "setRC.tcl", platform / "rcx_patterns.rules", ROOT / DATABASE, ROOT / EXTRACTION):
        if not path.is_file():
            raise TimingError(f"{path} is missing")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    spef = folder / "regfile.spef"
    spef.unlink(missing_ok=True)
    log = folder / "extract.log"
    environment = dict(os.environ, PERAL_CORNER=corner, PERAL_TIMING_DIR=str(folder), OMP_NUM_THREADS="1")
    execute("openroad", ["-threads", "1", "-exit", "-no_splash", "-log", str(log), EXTRACTION], environment,
            folder / "extract.out")
    if not log.is_file():
        raise TimingError(f"openroad wrote no log at {log}")
    for line in log.read_text().splitlines():
        if TROUBLE.search(line):
            raise TimingError(f"the extraction log reports a problem: {line.strip()}")
    if not spef.is_file():
        raise TimingError(f"openroad wrote no SPEF at {spef}")
    return spef


def run(corner, folder, netlist=NETLIST, spef=None, sdc=SDC):
    """Time a netlist of the block at a corner with OpenSTA on one thread, and return the log's text.
    Without a SPEF the routed database is extracted first."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    check_inputs(corner, [ROOT / SCRIPT, ROOT / netlist, ROOT / sdc] + ([ROOT / spef] if spef else []))
    spef = extract(corner, folder) if spef is None else ROOT / spef
    log = folder / "timing.log"
    log.unlink(missing_ok=True)
    environment = dict(os.environ, PERAL_CORNER=corner, PERAL_NETLIST=str(ROOT / netlist), PERAL_SPEF=str(spef),
                       PERAL_SDC=str(ROOT / sdc), OMP_NUM_THREADS="1")
    execute("sta", ["-no_init", "-no_splash", "-threads", "1", "-exit", SCRIPT], environment, log)
    return log.read_text()


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m peral.block_timing")
    parser.add_argument("--corner", choices=CORNERS, help="tt or ss; SIGNOFF_CORNER when not given")
    parser.add_argument("--out", help="folder for the log and SPEF (default $SIGNOFF_DIR/timing_CORNER, "
                                      "or build/block/timing_CORNER)")
    options = parser.parse_args(arguments)
    try:
        corner = choose_corner(options.corner)
        folder = options.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "block") / f"timing_{corner}"
        figures = read_log(run(corner, folder))
    except (TimingError, OSError, ValueError) as error:
        sys.exit(f"block_timing: {error}")
    print(printed(figures))


if __name__ == "__main__":
    main(sys.argv[1:])
