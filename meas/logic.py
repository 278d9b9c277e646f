import os
import re
import shutil
import subprocess
import sys

from meas import MeasureError
from meas.record import locate
from meas.report import figure, run

BENCH = "tests/logic/outphase_reg_tb.sv"
RTL = "rtl/outphase_reg.sv"
SYNTHESISED = "build/rtl/outphase_reg.json"
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
GATE_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
TOOLS = ["iverilog", "vvp", "yosys"]
SUMMARY = ["cycles", "checks", "failures", "reset_cases", "unknown_outputs"]
COUNT = re.compile(r"[0-9]+")

# power-up, and the 64 states of the shift and update registers reset with tck low and with tck high
RESET_CASES = 129
REPORTED = 5


def parse(text):
    """Counts of the testbench's summary lines.

    Raises MeasureError unless every summary line is there exactly once with a count, ahead of
    `summary end`, and the testbench checked outputs and ran every reset case.
    """
    counts = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "summary":
            continue
        if ended:
            raise MeasureError(f"line {number}: summary line after the end ({line.strip()!r})")
        if words == ["summary", "end"]:
            ended = True
            continue
        if len(words) != 3 or words[1] not in SUMMARY or not COUNT.fullmatch(words[2]):
            raise MeasureError(f"line {number}: unreadable summary line {line.strip()!r}")
        if words[1] in counts:
            raise MeasureError(f"line {number}: {words[1]} given twice")
        counts[words[1]] = int(words[2])

    missing = [name for name in SUMMARY if name not in counts]
    if missing:
        raise MeasureError(f"no summary of {', '.join(missing)} (did the testbench finish?)")
    if not ended:
        raise MeasureError("no summary end line (did the testbench finish?)")
    if counts["checks"] == 0:
        raise MeasureError("the testbench checked no output")
    if counts["reset_cases"] != RESET_CASES:
        raise MeasureError(f"{counts['reset_cases']} reset cases run, not {RESET_CASES}")
    return counts


def require(tools):
    """Fail unless every tool is on PATH."""
    missing = [tool for tool in tools if shutil.which(tool) is None]
    if missing:
        raise MeasureError(f"not found on PATH: {' '.join(missing)}")


def execute(command, log, folder=None):
    """Run a command with its output written to `log`, and return that output.

    Raises MeasureError when the command cannot start or exits non-zero.
    """
    try:
        result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot run {command[0]}: {error.strerror or error}") from None
    with open(log, "w", encoding="utf-8") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise MeasureError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def simulate(folder, name, sources, defines=()):
    """Compile and run the testbench around `sources`, and return its counts."""
    image = os.path.join(folder, f"{name}.vvp")
    execute(["iverilog", "-g2012", *defines, "-o", image, BENCH, *sources],
            os.path.join(folder, f"{name}_compile.log"))
    text = execute(["vvp", "-n", image], os.path.join(folder, f"{name}.log"))
    counts = parse(text)
    mismatches = [line for line in text.splitlines() if line.startswith(("mismatch", "unknown output"))]
    for line in mismatches[:REPORTED]:
        print(f"{name}: {line}", file=sys.stderr)
    return counts


def gate_netlist(folder):
    """Write the synthesised register as a Verilog netlist of kit cells in the run folder.

    Raises MeasureError when the synthesised netlist is missing or older than the RTL.
    """
    if not os.path.isfile(SYNTHESISED):
        raise MeasureError(f"no {SYNTHESISED} (run make)")
    if os.path.getmtime(SYNTHESISED) < os.path.getmtime(RTL):
        raise MeasureError(f"{SYNTHESISED} is older than {RTL} (run make)")
    netlist = "outphase_reg_gates.v"
    execute(["yosys", "-q", "-p", f"write_verilog -noattr {netlist}", os.path.abspath(SYNTHESISED)],
            os.path.join(folder, "gates_yosys.log"), folder)
    return os.path.join(folder, netlist)


def cell_models():
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    paths = [os.path.join(root, name) for name in CELL_MODELS]
    for path in paths:
        if not os.path.isfile(path):
            raise MeasureError(f"no cell model {path}")
    return paths


def main():
    require(TOOLS)
    folder = locate("")
    rtl = simulate(folder, "rtl", [RTL])
    gates = simulate(folder, "gates", [gate_netlist(folder), *cell_models()], GATE_DEFINES)

    figure("failures", rtl["failures"] + gates["failures"])
    figure("unknown_outputs", rtl["unknown_outputs"] + gates["unknown_outputs"])
    for name, counts in (("rtl", rtl), ("gates", gates)):
        figure(f"failures_{name}", counts["failures"])
        figure(f"unknown_outputs_{name}", counts["unknown_outputs"])
        figure(f"checks_{name}", counts["checks"])


if __name__ == "__main__":
    run(main)
