import os
import sys
from pathlib import Path

import pytest

from meas import MeasureError
from meas import logic
from meas.report import run

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / f"logic_{name}.log").read_text()


@pytest.mark.parametrize("name, failures, unknown", [("pass", 0, 0), ("fault", 15542, 0), ("unknown", 6817, 9)])
def test_known_output_parses(name, failures, unknown):
    counts = logic.parse(case(name))
    assert counts == {"cycles": 22531, "checks": 91832, "failures": failures,
                      "reset_cases": 129, "unknown_outputs": unknown}


@pytest.mark.parametrize("old, new, message", [
    ("summary failures 0", "summary failures x", "unreadable"),
    ("summary failures 0", "summary failures -1", "unreadable"),
    ("summary failures 0", "summary failures 0.5", "unreadable"),
    ("summary failures 0", "summary failures", "unreadable"),
    ("summary failures 0", "summary failure 0", "unreadable"),
    ("summary failures 0\n", "", "no summary of failures"),
    ("summary unknown_outputs 0\n", "", "no summary of unknown_outputs"),
    ("summary end\n", "", "no summary end"),
    ("summary end\n", "summary end\nsummary failures 0\n", "after the end"),
    ("summary unknown_outputs 0\n", "summary unknown_outputs 0\nsummary unknown_outputs 0\n", "given twice"),
    ("summary checks 91832", "summary checks 0", "checked no output"),
    ("summary reset_cases 129", "summary reset_cases 33", "33 reset cases"),
])
def test_garbled_summary_fails(old, new, message):
    text = case("pass")
    assert old in text
    with pytest.raises(MeasureError, match=message):
        logic.parse(text.replace(old, new))


@pytest.mark.parametrize("lines", [0, 2, 5])
def test_truncated_output_fails(lines):
    text = "".join(case("pass").splitlines(keepends=True)[:lines])
    with pytest.raises(MeasureError, match="did the testbench finish"):
        logic.parse(text)


def test_missing_tools_fail(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError, match="iverilog vvp yosys"):
        logic.require(logic.TOOLS)


def test_missing_tool_fails_the_run_without_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        run(logic.main)
    assert stop.value.code == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "not found on PATH: iverilog" in output.err


def test_failed_command_fails(tmp_path):
    log = tmp_path / "crash.log"
    with pytest.raises(MeasureError, match="exited with 3"):
        logic.execute([sys.executable, "-c", "print('partial'); raise SystemExit(3)"], log)
    assert log.read_text() == "partial\n"


def test_command_that_cannot_start_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot run"):
        logic.execute([str(tmp_path / "absent")], tmp_path / "absent.log")


def test_missing_or_stale_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(MeasureError, match="no build/rtl/outphase_reg.json"):
        logic.gate_netlist(str(tmp_path))

    for path in (logic.SYNTHESISED, logic.RTL):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("")
    os.utime(tmp_path / logic.SYNTHESISED, (1e9, 1e9))
    with pytest.raises(MeasureError, match="older than"):
        logic.gate_netlist(str(tmp_path))
