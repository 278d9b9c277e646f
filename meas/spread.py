import concurrent.futures
import math
import os

import numpy as np

from meas import MeasureError, netlist, record, segments
from meas.bench import WINDOW, wrap
from meas.devices import MOS, NFETS, RESISTOR, extracted, flat_schematic, global_parameters, kit_sigma, paired
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import F0, phasor

DECK = "benches/spread.sp"
SCHEMATIC = "build/netlist/outphase_core.spice"
COLUMNS = ["v(phi)", "v(ea)", "v(eb)", "v(rfout)", "v(xdut.pa_a)", "v(xdut.pa_b)"]
THRESHOLD_STEP_V = 0.010
VALUE_STEP = 0.02
BRANCH_CELLS = ("xdrva.", "xpaa.")
JOBS = 4
PHI = 70


def stepped(text, device, pieces):
    """The extracted core with one schematic device's pieces stepped: threshold up by
    THRESHOLD_STEP_V through a source in series with the gate, or value up by VALUE_STEP."""
    names = {piece.name for piece in pieces}
    lines, inside, done = [], False, 0
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "outphase_core"
        elif head == ".ends" and inside:
            if device.kind in MOS:
                # a gate source of -dv on an nfet or +dv on a pfet acts as a threshold dv higher
                sign = -1 if device.kind in NFETS else 1
                lines.append(f"vstep step_gate {device.key[1]} {sign * THRESHOLD_STEP_V}")
            inside = False
        elif inside and head in names:
            done += 1
            if device.kind in MOS:
                plain = [word for word in words if "=" not in word]
                plain[2] = "step_gate"
                words = plain + [word for word in words if "=" in word]
            else:
                key = "l" if device.kind.startswith(RESISTOR) else "w"
                for k, word in enumerate(words):
                    if word.lower().startswith(f"{key}="):
                        words[k] = f"{key}={float(word.split('=', 1)[1]) * (1 + VALUE_STEP):.6g}"
                        break
                else:
                    raise MeasureError(f"{head} has no {key} to step")
            line = " ".join(words)
        lines.append(line)
    if done != len(names):
        raise MeasureError(f"found {done} of the {len(names)} extracted lines of {device.name}")
    return "\n".join(lines) + "\n"


def flat_core(text):
    """The cells with a hierarchical outphase_core, as the schematic gives it, written flat with the
    extraction's net names, so that one branch's device can be stepped alone."""
    if not any(model == "outphase_drv" for _, _, model, _ in netlist.subcircuits(text)["outphase_core"][1]):
        return text
    devices = flat_schematic(text)
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == "outphase_core":
            inside = True
            lines.append(line)
            for device in devices:
                params = " ".join(f"{key}={value}" for key, value in device.params.items() if key != "m")
                lines.append(f"{device.name.replace('.', '_')} {' '.join(device.nodes)} {device.model} {params}")
            continue
        if inside and head == ".ends":
            inside = False
        if not inside:
            lines.append(line)
    return "\n".join(lines) + "\n"


def figures(folder):
    """AM-AM at PHI, and the phases of the branch A stage output and the output at PHI, in degrees."""
    data = record.read(os.path.join(folder, "spread.dat"), ["v(seg)", *COLUMNS])
    t = data["time"]
    ends = {value: end for value, _, end in segments.segments(t, data["v(seg)"]) if value}
    if sorted(ends) != [1, 2]:
        raise MeasureError(f"{folder}: spread.dat holds segments {sorted(ends)}, not 1 and 2")
    peak = settled_phasor(t, data["v(rfout)"], ends[1])
    out = settled_phasor(t, data["v(rfout)"], ends[2])
    stage = phasor(t, data["v(xdut.pa_a)"], ends[2] - WINDOW, 16)
    am = 20 * math.log10(abs(out) / abs(peak)) - 20 * math.log10(math.cos(math.radians(PHI)))
    return am, math.degrees(np.angle(stage)), math.degrees(np.angle(out))


def simulate(job):
    name, folder, deck = job
    os.makedirs(folder, exist_ok=True)
    logged = netlist.simulate(deck, folder, "spread")
    return name, figures(folder), logged


def table_rows(schematic_devices, step_figures, nominal, coefficients):
    """Each device's size, kit sigma and shares, as the note's table gives them."""
    rows = []
    for device, pieces in schematic_devices:
        am, stage, _ = step_figures[device.name]
        step = THRESHOLD_STEP_V if device.kind in MOS else VALUE_STEP
        sigma = kit_sigma(pieces[0], coefficients)
        shift_ps = wrap(stage - nominal[1]) / 360 / F0 * 1e12
        rows.append({"device": device.name, "kind": device.kind, "w": device.number("w"),
                     "l": device.number("l"), "sigma": sigma, "step": step,
                     "shift_ps": shift_ps, "am_db": am - nominal[0],
                     "sigma_ps": shift_ps * sigma / step, "sigma_db": (am - nominal[0]) * sigma / step})
    return rows


def main():
    header, cells_path = netlist.supplied()
    folder = os.environ["SIGNOFF_DIR"]
    cells_text = flat_core(open(cells_path, encoding="utf-8").read())
    try:
        schematic_text = open(SCHEMATIC, encoding="utf-8").read()
    except OSError as error:
        raise MeasureError(f"cannot read {SCHEMATIC}: {error.strerror}; run make first") from None
    pairs = [(device, pieces) for device, pieces in paired(flat_schematic(schematic_text), extracted(cells_text))
             if device.name.startswith(BRANCH_CELLS)]
    coefficients = global_parameters(os.environ.get("PDK_ROOT", "/opt/pdk"))

    jobs = []
    for name, text in [("nominal", cells_text), *((device.name, stepped(cells_text, device, pieces))
                                                  for device, pieces in pairs)]:
        place = os.path.join(folder, name.replace(".", "_"))
        os.makedirs(place, exist_ok=True)
        path = os.path.join(place, "cells.spice")
        with open(path, "w", encoding="utf-8") as handle:
            handle.write(text)
        deck, _ = netlist.compose(DECK, header, path)
        jobs.append((name, place, deck))
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        results = list(pool.map(simulate, jobs))
    found = {name: values for name, values, _ in results}
    seconds = sum(float(logged.rsplit("Total analysis time (seconds) =", 1)[1].split()[0])
                  for _, _, logged in results if "Total analysis time (seconds) =" in logged)

    rows = table_rows(pairs, found, found["nominal"], coefficients)
    for row in rows:
        label = row["device"].replace(".", "_")
        figure(f"{label}_ps", row["sigma_ps"])
        figure(f"{label}_db", row["sigma_db"])
    branch_ps = math.sqrt(sum(row["sigma_ps"] ** 2 for row in rows))
    branch_db = math.sqrt(sum(row["sigma_db"] ** 2 for row in rows))
    figure("am_70_db", found["nominal"][0])
    figure("branch_sigma_ps", branch_ps)
    figure("skew_sigma_ps", math.sqrt(2) * branch_ps)
    figure("sigma_am_70_db", math.sqrt(2) * branch_db)
    figure("cpu_s", seconds)

    total = sum(row["sigma_db"] ** 2 for row in rows)
    with open(os.path.join(folder, "spread.txt"), "w", encoding="utf-8") as handle:
        for row in sorted(rows, key=lambda row: -row["sigma_db"] ** 2):
            unit = "mV" if row["kind"] in MOS else "%"
            scale = 1e3 if row["kind"] in MOS else 1e2
            handle.write(f"{row['device']:12s} {row['kind'][14:]:14s} w={row['w']:<8g} l={row['l']:<6g} "
                         f"sigma={row['sigma'] * scale:.3g} {unit} shift={row['shift_ps']:+.3f} ps "
                         f"am={row['am_db']:+.4f} dB sigma_ps={row['sigma_ps']:+.3f} "
                         f"sigma_db={row['sigma_db']:+.4f} share={100 * row['sigma_db'] ** 2 / total:.1f} %\n")


if __name__ == "__main__":
    run(main)
