import os
import re
import sys
from collections import defaultdict

from meas import MeasureError
from meas.report import run

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_cold_low"]
CPU = re.compile(r"(?m)^cpu_s\s*=\s*(\S+)\s*$")
LOGS = ("post.log", "command.log")


def cpu_times(folder):
    """{(bench, place, fault): seconds} of every run in one sign-off folder, faults included,
    and the runs whose log gives no time (a failed run prints no figure)."""
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder} is missing: run signoff first")
    found, silent = {}, []
    for root, _, files in os.walk(folder):
        for name in files:
            if name not in LOGS:
                continue
            parts = os.path.relpath(root, folder).split(os.sep)
            if "spec" not in parts or len(parts) < parts.index("spec") + 3:
                continue
            at = parts.index("spec")
            bench, place = parts[at + 1], parts[at + 2]
            fault = parts[1] if parts[0] == "faults" else ""
            text = open(os.path.join(root, name), encoding="utf-8", errors="replace").read()
            values = CPU.findall(text)
            if values:
                found[bench, place, fault] = float(values[-1])
            else:
                silent.append(os.path.join(root, name))
    if not found and not silent:
        raise MeasureError(f"{folder} holds no testbench run")
    return found, silent


def table(times, silent=()):
    """Markdown rows of ngspice time by testbench and corner, with samples and faults apart."""
    rows = defaultdict(lambda: defaultdict(float))
    for (bench, place, fault), seconds in times.items():
        column = "faults" if fault else place if place in CORNERS else "samples"
        rows[bench][column] += seconds
    columns = CORNERS + ["samples", "faults"]
    lines = ["| Testbench | " + " | ".join(columns) + " | Sum |", "|---" * (len(columns) + 2) + "|"]
    for bench in sorted(rows):
        cells = [f"{rows[bench][column]:.0f}" if column in rows[bench] else "" for column in columns]
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(rows[bench].values()):.0f} |")
    total = sum(times.values())
    longest = max(times, key=times.get)
    lines += ["", f"Sum of cpu_s over {len(times)} runs: {total:.0f} s. Longest run: {longest[0]} at "
                  f"{longest[1]}{' under fault ' + longest[2] if longest[2] else ''}, {times[longest]:.0f} s."]
    if silent:
        lines.append(f"Not counted, because their logs give no cpu_s: {', '.join(sorted(silent))}.")
    return "\n".join(lines)


def main():
    if len(sys.argv) < 2:
        raise MeasureError("usage: python3 -m meas.cpu RUN_FOLDER [RUN_FOLDER ...]")
    times, silent = {}, []
    for folder in sys.argv[1:]:
        found, missing = cpu_times(folder)
        silent += missing
        for (bench, place, fault), seconds in found.items():
            times[f"{os.path.basename(folder.rstrip(os.sep))}/{bench}", place, fault] = seconds
    if not times:
        raise MeasureError("no run gives its cpu_s")
    print(table(times, silent))


if __name__ == "__main__":
    run(main)
