import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from peral import block_timing
from peral.block_timing import TimingError, choose_corner, printed, read_log, read_report

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (-?\d+\.\d{6})$", re.MULTILINE)


# LOGS
def path(kind, slack, start="u_wdata_l0", end="u_bit1_0"):
    verdict = "VIOLATED" if slack.startswith("-") else "MET"
    return f"""Startpoint: {start} (positive level-sensitive latch clocked by CLK')
Endpoint: {end} (positive level-sensitive latch clocked by CLK)
Path Group: CLK
Path Type: {kind}

Fanout       Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------------
                              5.0000    5.0000   clock CLK' (rise edge)
     4    0.0121    0.1978    0.4558    5.6173 ^ {start}/Q (peral_dlhq_1)
                                        5.6177   data arrival time
-------------------------------------------------------------------------------------
                                       {slack}   slack ({verdict})

"""


def sections(setup="2.161281", hold="0.256700"):
    both = path("min", "0.2567") + path("max", "4.6896")
    return {
        "parasitics": "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n",
        "checks": "",
        "setup": f"worst slack max {setup}\n",
        "hold": f"worst slack min {hold}\n",
        "worst paths": both,
        "input latches": both,
        "clock gates": both,
        "storage latches": both,
        "read data": path("max", "3.4533", "RADDR[1]", "RDATA[0]"),
        "match": path("max", "3.1207", "SKEY[2]", "MATCH[1]"),
        "end": "",
    }


def log(parts=None, before="[INFO RCX-0443] 66 nets finished\n"):
    parts = sections() if parts is None else parts
    return before + "".join(f"== {name}\n{body}" for name, body in parts.items())


# READER
def test_reads_both_slacks():
    assert read_log(log()) == {"setup_slack_ns": 2.161281, "hold_slack_ns": 0.2567}


@pytest.mark.parametrize("setup, hold", [("1.500000", "0.250000"), ("0.250000", "1.500000")])
def test_each_slack_comes_from_its_own_section(setup, hold):
    figures = read_log(log(sections(setup, hold)))
    assert figures == {"setup_slack_ns": float(setup), "hold_slack_ns": float(hold)}


@pytest.mark.parametrize("figure, parts", [("setup_slack_ns", sections(setup="-0.000001")),
                                           ("hold_slack_ns", sections(hold="-0.000001"))])
def test_slack_just_below_zero_stays_negative(figure, parts):
    figures = read_log(log(parts))
    assert figures[figure] == pytest.approx(-1e-6, abs=1e-12)
    assert f"{figure} = -0.000001" in printed(figures).splitlines()


@pytest.mark.parametrize("missing", list(sections()))
def test_missing_section_fails(missing):
    parts = sections()
    del parts[missing]
    with pytest.raises(TimingError, match=re.escape(f"'{missing}'")):
        read_log(log(parts))


@pytest.mark.parametrize("section, body", [
    ("setup", "worst slack max INF\n"),
    ("setup", "worst slack max 2.161281 ns\n"),
    ("hold", "worst slack min 0.256700\nworst slack min is the least\n"),
    ("hold", "worst slack min\n"),
])
def test_unparsed_line_fails(section, body):
    parts = sections()
    parts[section] = body
    with pytest.raises(TimingError, match="cannot be parsed"):
        read_log(log(parts))


def test_slack_of_the_other_kind_fails():
    parts = sections()
    parts["setup"] = "worst slack min 0.256700\n"
    with pytest.raises(TimingError, match="min slack"):
        read_log(log(parts))


def test_two_slacks_in_one_section_fail():
    parts = sections()
    parts["hold"] = "worst slack min 0.256700\nworst slack min -0.118595\n"
    with pytest.raises(TimingError, match="2 worst slacks"):
        read_log(log(parts))


@pytest.mark.parametrize("text", [
    "",
    "\x00\x17 \ufffd garbage ==\n",
    log()[: len(log()) // 2],
    log().replace("== ", "=="),
])
def test_garbled_log_fails(text):
    with pytest.raises(TimingError):
        read_log(text)


@pytest.mark.parametrize("line", [
    "[WARNING STA-1551] regfile.sdc line 40, 'u_gate1/GATE' is not a valid endpoint.\n",
    "[ERROR ORD-0007] cannot read file build/lib/peral_tt.lib\n",
    "Error: timing.tcl, 6 cannot read file build/lib/peral_ff.lib.\n",
])
def test_error_or_warning_in_log_fails(line):
    with pytest.raises(TimingError, match="reports a problem"):
        read_log(log(before=line))


@pytest.mark.parametrize("finding", ["  RADDR[0]\n", "Warning: There are 2 unconstrained endpoints.\n"])
def test_check_setup_finding_fails(finding):
    parts = sections()
    parts["checks"] = finding
    with pytest.raises(TimingError, match="problem"):
        read_log(log(parts))


def test_unannotated_net_fails():
    parts = sections()
    parts["parasitics"] = "Found 3 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
    with pytest.raises(TimingError, match="not annotated"):
        read_log(log(parts))


DETACHED = "Warning 1651: build/block/bench_ss/timing/regfile.spef line 2997, u_bit1_1 not connected to net gclk[1].\n"


def planted_sections(unannotated="12", partial="1"):
    parts = sections()
    parts["parasitics"] = (f"Found {unannotated} unannotated drivers.\n"
                           f"Found {partial} partially unannotated drivers.\n")
    return parts


def test_planted_copy_may_split_one_net():
    figures, paths = read_report(log(planted_sections(), before=DETACHED), planted=12)
    assert figures == {"setup_slack_ns": 2.161281, "hold_slack_ns": 0.2567}
    assert paths["clock gates"] == {"min": 0.2567, "max": 4.6896}


def test_detached_pin_fails_in_the_product():
    with pytest.raises(TimingError, match="reports a problem"):
        read_log(log(before=DETACHED))


@pytest.mark.parametrize("unannotated, partial", [("11", "1"), ("13", "1"), ("12", "0"), ("12", "2")])
def test_planted_copy_with_other_annotation_fails(unannotated, partial):
    with pytest.raises(TimingError, match="not annotated as expected"):
        read_report(log(planted_sections(unannotated, partial), before=DETACHED), planted=12)


def test_other_warning_fails_in_a_planted_copy():
    line = "Warning 1650: build/block/bench_ss/timing/regfile.spef line 12, net gclk[9] not found.\n"
    with pytest.raises(TimingError, match="reports a problem"):
        read_report(log(planted_sections(), before=line), planted=12)


@pytest.mark.parametrize("first, second", [("min", "max"), ("max", "min")])
def test_path_slacks_follow_their_path_type(first, second):
    parts = sections()
    slacks = {"min": "0.5906", "max": "4.1341"}
    parts["clock gates"] = path(first, slacks[first]) + path(second, slacks[second])
    _, paths = read_report(log(parts))
    assert paths["clock gates"] == {"min": 0.5906, "max": 4.1341}


@pytest.mark.parametrize("body", ["No paths found.\n", path("max", "4.0978")])
def test_clock_gate_checks_without_both_paths_fail(body):
    parts = sections()
    parts["clock gates"] = body
    with pytest.raises(TimingError, match="clock gates"):
        read_log(log(parts))


def test_repeated_or_reordered_sections_fail():
    with pytest.raises(TimingError, match="twice"):
        read_log(log() + "== hold\nworst slack min 0.1\n")
    parts = sections()
    reordered = {"hold": parts.pop("hold"), **parts}
    with pytest.raises(TimingError, match="out of order"):
        read_log(log(reordered))


# CORNER
@pytest.mark.parametrize("requested, signoff, expected", [("tt", None, "tt"), (None, "ss", "ss"), ("ss", "ss", "ss")])
def test_corner_from_option_or_signoff(monkeypatch, requested, signoff, expected):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    if signoff:
        monkeypatch.setenv("SIGNOFF_CORNER", signoff)
    assert choose_corner(requested) == expected


@pytest.mark.parametrize("requested, signoff", [(None, None), (None, "nokit"), ("tt", "ss"), ("ss", "tt")])
def test_missing_unknown_or_conflicting_corner_fails(monkeypatch, requested, signoff):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    if signoff:
        monkeypatch.setenv("SIGNOFF_CORNER", signoff)
    with pytest.raises(TimingError):
        choose_corner(requested)


def test_supply_unlike_the_liberty_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        block_timing.main(["--corner", "ss", "--out", str(tmp_path)])
    assert "nom_voltage 1.08" in str(stop.value.code)


# RUNS
def fake_tools(folder, body, code):
    """An openroad that writes a log and a SPEF, and an sta that prints BODY and exits with CODE."""
    tools = {
        "openroad": """arguments = sys.argv[1:]
open(arguments[arguments.index("-log") + 1], "w").write("[INFO RCX-0443] 66 nets finished\\n")
open(os.path.join(os.environ["PERAL_TIMING_DIR"], "regfile.spef"), "w").write("*SPEF\\n")
""",
        "sta": f"""print({body!r})
sys.exit({code})
""",
    }
    for name, text in tools.items():
        script = folder / name
        script.write_text(f"#!{sys.executable}\nimport os\nimport sys\n{text}")
        script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("body, code, message", [
    (log(), 1, "exited with 1"),
    (log().split("== hold")[0], 0, "'hold'"),
    (log(before="Warning 1651: regfile.spef line 3, u_bit1_0 not connected to net gclk[1].\n"), 0, "problem"),
])
def test_failed_run_exits_nonzero(monkeypatch, tmp_path, capsys, body, code, message):
    fake_tools(tmp_path, body, code)
    monkeypatch.setenv("PATH", f"{tmp_path}:{block_timing.os.environ['PATH']}")
    for variable in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    with pytest.raises(SystemExit) as stop:
        block_timing.main(["--corner", "tt", "--out", str(tmp_path / "run")])
    assert stop.value.code != 0 and message in str(stop.value.code)
    assert "slack_ns" not in capsys.readouterr().out


def test_fake_tools_pass_a_good_log(monkeypatch, tmp_path, capsys):
    fake_tools(tmp_path, log(), 0)
    monkeypatch.setenv("PATH", f"{tmp_path}:{block_timing.os.environ['PATH']}")
    for variable in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    block_timing.main(["--corner", "tt", "--out", str(tmp_path / "run")])
    assert FIGURE.findall(capsys.readouterr().out) == [("setup_slack_ns", "2.161281"), ("hold_slack_ns", "0.256700")]


def test_real_run_at_tt(tmp_path):
    assert shutil.which("openroad"), "openroad is needed for this test"
    assert (ROOT / "build" / "block" / "regfile.odb").is_file(), "make block writes the routed database first"
    environment = {key: value for key, value in block_timing.os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "peral.block_timing", "--corner", "tt", "--out", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert sorted(name for name, _ in FIGURE.findall(result.stdout)) == ["hold_slack_ns", "setup_slack_ns"]
    assert result.stdout.strip().count("\n") == 1
    assert (tmp_path / "regfile.spef").is_file()
