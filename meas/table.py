import json
import os
import re
import sys
from collections import defaultdict

from meas import MeasureError
from meas.report import run

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_cold_low"]
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(folder):
    """{bench: {figure: {place: value}}} from the post logs of one sign-off run, and the runs that gave none."""
    found = defaultdict(lambda: defaultdict(dict))
    silent = defaultdict(list)
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise MeasureError(f"{spec} is missing: run signoff first")
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        for place in sorted(os.listdir(path)):
            # a deck's figures are in its post log, a command testbench's in its own log
            logs = [os.path.join(path, place, name) for name in ("post.log", "command.log")]
            log = next((name for name in logs if os.path.isfile(name)), None)
            if log is None:
                raise MeasureError(f"{logs[0]} is missing")
            matches = [FIGURE.match(line.strip()) for line in open(log, encoding="utf-8")]
            for match in filter(None, matches):
                found[bench][match[1]][place] = float(match[2])
            if not any(matches):
                silent[bench].append(place)
    return found, silent


def columns(places):
    """The corners among `places` in order, and the mismatch samples grouped by their corner."""
    corners = [corner for corner in CORNERS if corner in places]
    samples = defaultdict(list)
    for place in places:
        if place not in CORNERS:
            samples[place.rsplit("_sample_", 1)[0]].append(place)
    return corners, dict(samples)


def render(folder):
    found, silent = figures(folder)
    report = json.load(open(os.path.join(folder, "report.json"), encoding="utf-8"))
    rows = open(os.path.join(folder, "spec", "table.md"), encoding="utf-8").read().strip()
    lines = [
        "# Figures of the last sign-off run",
        "",
        f"Written by `python3 -m meas.table` from `{folder}`, the output of `signoff run signoff/outphase.toml`, "
        f"whose verdict was {report['verdict']}. The drawn core (drivers and stages) is simulated from its "
        "extracted layout, capacitance only, and the bias cell, detector and register from their schematics, "
        "with the combiner as its lumped model. `cpu_s` is ngspice's analysis time for one run on one thread.",
        "",
        "## Rows",
        "",
        rows,
        "",
        "## Every figure",
    ]
    for bench, table in found.items():
        places = sorted({place for values in table.values() for place in values})
        corners, samples = columns(places)
        lines += ["", f"### {bench}", ""]
        if silent[bench]:
            lines += [f"No figure from {', '.join(silent[bench])}: the post script failed there, see its post.log.", ""]
        if corners:
            lines += ["| Figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
            for name, values in table.items():
                cells = [f"{values[corner]:.6g}" if corner in values else "" for corner in corners]
                lines.append(f"| {name} | " + " | ".join(cells) + " |")
        for corner, places in samples.items():
            if corners:
                lines.append("")
            lines += [f"{len(places)} mismatch samples at {corner}.", "", "| Figure | Least | Greatest |",
                      "|---|---|---|"]
            for name, values in table.items():
                numbers = [values[place] for place in places if place in values]
                if numbers:
                    lines.append(f"| {name} | {min(numbers):.6g} | {max(numbers):.6g} |")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        raise MeasureError("usage: python3 -m meas.table RUN_FOLDER OUTPUT")
    text = render(sys.argv[1])
    with open(sys.argv[2], "w", encoding="utf-8") as handle:
        handle.write(text)


if __name__ == "__main__":
    run(main)
