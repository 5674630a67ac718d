import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from peral import block_leakage, block_timing, regfile_bench

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (-?[\d.]+(?:e-?\d+)?)$", re.MULTILINE)
NAMES = ["setup_slack_ns", "hold_slack_ns", "leakage_nw", "kit_leakage_nw", "leakage_ratio"]


def clean_environment(monkeypatch):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)


@pytest.mark.parametrize("signoff, requested", [(None, None), ("ff", None), ("tt", "ss")])
def test_missing_unknown_or_conflicting_corner_fails(monkeypatch, tmp_path, capsys, signoff, requested):
    clean_environment(monkeypatch)
    if signoff:
        monkeypatch.setenv("SIGNOFF_CORNER", signoff)
    with pytest.raises(SystemExit) as stop:
        regfile_bench.main((["--corner", requested] if requested else []) + ["--out", str(tmp_path)])
    assert stop.value.code != 0 and "regfile_bench:" in str(stop.value.code)
    assert "=" not in capsys.readouterr().out


def test_failed_timing_prints_no_figure(monkeypatch, tmp_path, capsys):
    clean_environment(monkeypatch)

    def broken(corner, folder):
        raise block_timing.TimingError("sta exited with 1")
    monkeypatch.setattr(block_timing, "run", broken)
    with pytest.raises(SystemExit) as stop:
        regfile_bench.main(["--corner", "tt", "--out", str(tmp_path)])
    assert "sta exited with 1" in str(stop.value.code)
    assert capsys.readouterr().out == ""
    assert not (tmp_path / "figures.json").exists()


def test_failed_leakage_prints_no_figure(monkeypatch, tmp_path, capsys):
    clean_environment(monkeypatch)
    monkeypatch.setattr(block_timing, "run", lambda corner, folder: "log")
    monkeypatch.setattr(block_timing, "read_log", lambda text: {"setup_slack_ns": 2.0, "hold_slack_ns": 0.1})

    def broken(*_):
        raise block_leakage.LeakageError("the testbench did not pass")
    monkeypatch.setattr(block_leakage, "measure", broken)
    with pytest.raises(SystemExit) as stop:
        regfile_bench.main(["--corner", "ss", "--out", str(tmp_path)])
    assert "the testbench did not pass" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_signoff_netlist_is_the_latch(monkeypatch, tmp_path, capsys):
    clean_environment(monkeypatch)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setattr(block_timing, "run", lambda corner, folder: "log")
    monkeypatch.setattr(block_timing, "read_log", lambda text: {"setup_slack_ns": 2.0, "hold_slack_ns": -0.001})
    seen = {}

    def measure(corner, header, folder, netlists):
        seen.update(corner=corner, header=header, netlists=netlists)
        return {"leakage_nw": 5.0, "kit_leakage_nw": 10.0, "leakage_ratio": 0.5}
    monkeypatch.setattr(block_leakage, "measure", measure)
    regfile_bench.main(["--out", str(tmp_path)])
    assert seen == {"corner": "tt", "header": str(tmp_path / "header.spice"),
                    "netlists": {"peral_dlhq_1": str(tmp_path / "cells.spice")}}
    printed = dict(FIGURE.findall(capsys.readouterr().out))
    assert list(printed) == NAMES and printed["hold_slack_ns"] == "-0.001000"
    assert json.loads((tmp_path / "figures.json").read_text())["corner"] == "tt"


def test_real_run_at_ss(tmp_path):
    for path in (block_timing.DATABASE, block_timing.NETLIST):
        assert (ROOT / path).is_file(), "make block writes the routed block first"
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "peral.regfile_bench", "--corner", "ss", "--out", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    printed = dict(FIGURE.findall(result.stdout))
    assert list(printed) == NAMES
    assert float(printed["leakage_ratio"]) == pytest.approx(float(printed["leakage_nw"])
                                                            / float(printed["kit_leakage_nw"]), rel=1e-4)


@pytest.mark.parametrize("slack, text", [(-0.000001, "-0.000001"), (0.000012, "0.000012")])
def test_small_slack_is_printed_without_an_exponent(monkeypatch, tmp_path, capsys, slack, text):
    clean_environment(monkeypatch)
    monkeypatch.setattr(block_timing, "run", lambda corner, folder: "log")
    monkeypatch.setattr(block_timing, "read_log", lambda log: {"setup_slack_ns": slack, "hold_slack_ns": 0.1})
    monkeypatch.setattr(block_leakage, "measure",
                        lambda *_: {"leakage_nw": 5.0, "kit_leakage_nw": 10.0, "leakage_ratio": 0.5})
    regfile_bench.main(["--corner", "tt", "--out", str(tmp_path)])
    assert dict(FIGURE.findall(capsys.readouterr().out))["setup_slack_ns"] == text
