import json
import math
import os
import subprocess
import sys
from pathlib import Path

from meas import MeasureError
from meas.report import figure, run

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("sky130hd") / "outphase_reg" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")
LOG_TAIL = 20

# OpenSTA gives about 1e39 ns for a corner with no timed path
NO_PATH_NS = 1e6


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None


def count(word, what):
    if not word.isdigit():
        raise MeasureError(f"{what} is not a count ({word!r})")
    return int(word)


def route_violations(text):
    """Number of violations in the detailed router's DRC report, which is empty when there are none."""
    kinds = boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            kinds += 1
        elif line[0].isspace() and line.strip().startswith("bbox ="):
            boxes += 1
        elif not line[0].isspace():
            raise MeasureError(f"unexpected line in the DRC report: {line.strip()!r}")
    if kinds != boxes:
        raise MeasureError(f"the DRC report lists {kinds} violations with {boxes} boxes")
    return kinds


def drc_count(text):
    """Number of violations in the flow's count of KLayout DRC markers, one integer alone."""
    words = text.split()
    if len(words) != 1:
        raise MeasureError(f"the KLayout DRC count is not one number ({text.strip()[:40]!r})")
    return count(words[0], "the KLayout DRC count")


def metric(text, key, source):
    """One number from a metrics file of the flow."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{source} is not JSON ({error.msg})") from None
    if not isinstance(data, dict) or key not in data:
        raise MeasureError(f"{source} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{key} in {source} is not a number ({value!r})")
    return value


def metric_count(text, key, source):
    value = metric(text, key, source)
    if value < 0 or value != int(value):
        raise MeasureError(f"{key} in {source} is not a count ({value!r})")
    return int(value)


def constrained(text):
    """Fail on any warning of check_setup, because an untimed endpoint has no slack to report."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if lines:
        raise MeasureError(f"the constraints are incomplete: {' '.join(lines[:4])}")


def slack_report(text):
    """Worst slack by corner and check, and the electrical violation counts, from the STA report.

    A line given more than once keeps its worst value.
    """
    slack, electrical = {}, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) == 3 and words[0] in CORNERS and words[1] in CHECKS:
            try:
                value = float(words[2])
            except ValueError:
                raise MeasureError(f"{words[0]} {words[1]} slack is not a number ({words[2]!r})") from None
            if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
                raise MeasureError(f"no {words[1]} path is timed at the {words[0]} corner ({words[2]})")
            key = (words[0], words[1])
            slack[key] = min(value, slack.get(key, value))
        elif len(words) == 2 and words[0] in ELECTRICAL:
            electrical[words[0]] = max(count(words[1], words[0]), electrical.get(words[0], 0))
        else:
            raise MeasureError(f"unexpected line in the slack report: {line.strip()!r}")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    missing += [name for name in ELECTRICAL if name not in electrical]
    if missing:
        raise MeasureError(f"the slack report has no {', '.join(missing)}")
    return slack, electrical


def worst(slack, corner):
    """The worse of setup and hold slack at one corner."""
    return min(slack[(corner, check)] for check in CHECKS)


def measure(folder):
    reports = folder / "reports" / DESIGN
    logs = folder / "logs" / DESIGN

    # detailed routing
    drc = route_violations(read(reports / "5_route_drc.rpt"))
    route_json = logs / "5_2_route.json"
    route = read(route_json)
    drc_metric = metric_count(route, "detailedroute__route__drc_errors", route_json)
    if drc != drc_metric:
        raise MeasureError(f"the DRC report lists {drc} violations and the route metrics {drc_metric}")
    antenna = metric_count(route, "detailedroute__antenna__violating__nets", route_json)
    layout = drc_count(read(reports / "6_drc_count.rpt"))

    # timing on the final database
    constrained(read(reports / "7_check_setup.rpt"))
    slack, electrical = slack_report(read(reports / "7_slack.rpt"))

    final_json = logs / "6_report.json"
    final = read(final_json)
    cells = metric_count(final, "finish__design__instance__count__stdcell", final_json)
    area = metric(final, "finish__design__instance__area__stdcell", final_json)

    figure("violations", drc + antenna + layout + sum(electrical.values()))
    figure("route_drc", drc)
    figure("antenna_nets", antenna)
    figure("klayout_drc", layout)
    figure("electrical", sum(electrical.values()))
    for corner in CORNERS:
        figure(f"slack_{corner}_ns", worst(slack, corner))
        for check in CHECKS:
            figure(f"{check}_{corner}_ns", slack[(corner, check)])
    figure("cells", cells)
    figure("area_um2", area)


def flow(folder):
    """Run the flow script into `folder`, with its output in flow.log there."""
    log = folder / "flow.log"
    with open(log, "w") as out:
        result = subprocess.run([str(SCRIPT), str(folder)], cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = read(log).splitlines()[-LOG_TAIL:]
        print("\n".join(tail), file=sys.stderr)
        raise MeasureError(f"the flow failed with exit status {result.returncode} (log in {log})")


def bench():
    """Run the flow in signoff's own folder for this run, then measure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    flow(folder)
    measure(folder)


if __name__ == "__main__":
    run(bench)
