import math

from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, segment, wrap
from meas.det import output_phase, report
from meas.report import figure, run
from meas.tone import phasor

CASES = {2: "normal_0", 3: "a_only", 4: "b_only"}
GATES = {"a": "v(xdut.xcore.ga)", "b": "v(xdut.xcore.gb)"}

# single-branch modes at phi = 35 deg against normal mode at phi = 0
LEVEL_DB, LEVEL_TOLERANCE_DB = -6.0, 1.5
PHASE_DEG = {"a_only": 35.0, "b_only": -35.0}
PHASE_TOLERANCE_DEG = 10.0
GATE_FLOOR_DB = -30.0


def single_branch(data, table, tone):
    """Level and phase of each single-branch output against normal mode, and its disabled gate tone.

    Raises MeasureError unless each mode shows exactly its own branch.
    """
    t = data["time"]
    normal_phase = output_phase(data, table, 2, tone["normal_0"])
    result = {}
    for number, mode in ((3, "a_only"), (4, "b_only")):
        level = 20 * math.log10(abs(tone[mode]) / abs(tone["normal_0"]))
        phase = wrap(output_phase(data, table, number, tone[mode]) - normal_phase)
        _, end = segment(table, number)
        enabled, disabled = ("a", "b") if mode == "a_only" else ("b", "a")
        gate_on = abs(phasor(t, data[GATES[enabled]], end - WINDOW, 16))
        gate_off = abs(phasor(t, data[GATES[disabled]], end - WINDOW, 16))
        if not gate_on > 0:
            raise MeasureError(f"{mode}: no tone on the enabled stage gate g{enabled}")
        gate = 20 * math.log10(max(gate_off, 1e-15) / gate_on)

        if abs(level - LEVEL_DB) > LEVEL_TOLERANCE_DB:
            raise MeasureError(f"{mode}: output {level:+.2f} dB from normal mode at phi = 0, "
                               f"not {LEVEL_DB:+.1f} +- {LEVEL_TOLERANCE_DB} dB")
        if abs(wrap(phase - PHASE_DEG[mode])) > PHASE_TOLERANCE_DEG:
            raise MeasureError(f"{mode}: output phase {phase:+.1f} deg from normal mode, "
                               f"not {PHASE_DEG[mode]:+.0f} +- {PHASE_TOLERANCE_DEG:.0f} deg")
        if gate > GATE_FLOOR_DB:
            raise MeasureError(f"{mode}: the disabled stage gate g{disabled} is {gate:+.1f} dB from "
                               f"the enabled one, {GATE_FLOOR_DB:.0f} dB or less needed")
        result[mode] = {"level_db": level, "phase_deg": phase, "gate_db": gate}
    return result


def main():
    data, table, tone = report("det_mode", CASES, extra=GATES.values())
    single = single_branch(data, table, tone)
    for mode, values in single.items():
        for name, value in values.items():
            figure(f"{mode}_{name}", value)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
