"""Usage: python3 doc/plot_datasheet.py BUILD_SIGNOFF [OUTPUT_FOLDER], from a whole run of both configurations,
or python3 doc/plot_datasheet.py --currents RUN [NAME], which writes only the supply-current table into
doc/datasheet.md from RUN, a run folder of signoff/outphase.toml that holds pout at ff_cold, and names
the run NAME."""
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
os.chdir(ROOT)

from meas.det import K_MW_PER_V
from meas.model import SKEWS_PS, rebuilt
from meas.table import CORNERS, figures

ANGLES = [0, 35, 50, 60, 70]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green", "ss_cold_low": "tab:purple"}
BEGIN = "<!-- characteristics: written by doc/plot_datasheet.py, do not edit by hand -->"
END = "<!-- end of characteristics -->"
EXTRACTED = "extracted blocks"
SIZE = (6.4, 3.4)
CURRENTS_BEGIN = "<!-- supply currents: written by doc/plot_datasheet.py, do not edit by hand -->"
CURRENTS_END = "<!-- end of supply currents -->"
BUDGETS_BEGIN = "<!-- budgets: written by doc/plot_datasheet.py, do not edit by hand -->"
BUDGETS_END = "<!-- end of budgets -->"
# back-off and power budgets of the design, each at the corner where the plan sets it
BUDGETS = [
    ("vdd_pa power at phi = 90 deg against phi = 0, median of 30 samples", "%", "dr", "pa_ratio_pct", "tt", 20, "max"),
    ("Drain efficiency at phi = 60 deg", "%", "amam", "de_60_pct", "tt", 35, "min"),
    ("Combining efficiency at phi = 0", "%", "pout", "comb_eff_pct", "tt", 65, "min"),
    ("vdd_drv power, both branches", "mW", "pout", "drv_mw", "tt", 10, "max"),
    ("Peak output at phi = 0", "dBm", "pout", "peak_dbm", "ss_hot", 5, "min"),
    ("Average drain efficiency over the envelope, model", "%", "model", "avg_eff_pct", "ss_hot", 25, "min"),
]
LOAD_BEGIN = "<!-- load: written by doc/plot_datasheet.py, do not edit by hand -->"
LOAD_END = "<!-- end of load -->"
LOADS = {"r50": "50 ohm", "r100": "100 ohm (0 deg)", "r40l": "40 + j30 ohm (90 deg)", "r25": "25 ohm (180 deg)",
         "r40c": "40 - j30 ohm (270 deg)"}
LOAD_FIGURES = [("Peak output (dBm)", "peak_dbm", min), ("Drain efficiency at peak (%)", "de_pct", min),
                ("AM-AM, worst of 35 to 70 deg (dB)", "err_db", max), ("AM-PM, worst of 35 to 70 deg (deg)", "pm_deg", max),
                ("Test-pin error against the power delivered (dB)", "det_err_db", lambda values: max(values, key=abs)),
                ("Worst device stress (V)", "stress_v", max)]
SKEW_BEGIN = "<!-- skew: written by doc/plot_datasheet.py, do not edit by hand -->"
SKEW_END = "<!-- end of skew -->"
PINS = os.path.join(ROOT, "build", "layout", "outphase_core.pins")
TECHLEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd",
                       "techlef", "sky130_fd_sc_hd__nom.tlef")
METALS = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}


def value(found, bench, name, corner):
    try:
        return found[bench][name][corner]
    except KeyError:
        raise SystemExit(f"the run gives no {bench}.{name} at {corner}") from None


def models(folder):
    return {corner: rebuilt(os.path.join(folder, "outphase", "spec", "model", corner)) for corner in CORNERS}


def save_pair(figure, axes, path):
    axes[0].legend(fontsize=7)
    for each in axes:
        each.grid(alpha=0.3)
    figure.suptitle("lines: model, dots: transistors with the extracted core", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def backoff(found, model, out):
    phi = np.linspace(0, 88, 177)
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        colour = COLOURS[corner]
        radians = np.radians(phi)
        output = model[corner].output_mw(radians)
        power.plot(phi, 10 * np.log10(output), color=colour, lw=1, label=corner)
        efficiency.plot(phi, 100 * output / model[corner].supply_mw(radians), color=colour, lw=1)
        peak = value(found, "pout", "peak_dbm", corner)
        measured = [peak] + [peak + value(found, "amam", f"am_{angle}_db", corner) + 20 * math.log10(math.cos(math.radians(angle)))
                             for angle in ANGLES[1:]]
        power.plot(ANGLES, measured, "o", color=colour, ms=3)
        efficiency.plot(ANGLES, [value(found, "amam", f"de_{angle}_pct", corner) for angle in ANGLES], "o", color=colour, ms=3)
    power.set(xlabel="phi (deg)", ylabel="output power (dBm)", xlim=(0, 90))
    efficiency.set(xlabel="phi (deg)", ylabel="drain efficiency (%)", xlim=(0, 90), ylim=(0, 60))
    save_pair(figure, (power, efficiency), os.path.join(out, "backoff.png"))


def linearity(found, model, out):
    phi = np.linspace(1, 80, 158)
    figure, (amam, ampm) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        colour = COLOURS[corner]
        error, turn = model[corner].sweep(phi)
        amam.plot(phi, error, color=colour, lw=1, label=corner)
        ampm.plot(phi, turn, color=colour, lw=1)
        amam.plot(ANGLES[1:], [value(found, "amam", f"am_{angle}_db", corner) for angle in ANGLES[1:]], "o", color=colour, ms=3)
        ampm.plot(ANGLES[1:], [value(found, "amam", f"pm_{angle}_deg", corner) for angle in ANGLES[1:]], "o", color=colour, ms=3)
    amam.set(xlabel="phi (deg)", ylabel="AM-AM against cos(phi) (dB)", xlim=(0, 80))
    ampm.set(xlabel="phi (deg)", ylabel="AM-PM against phi = 0 (deg)", xlim=(0, 80))
    save_pair(figure, (amam, ampm), os.path.join(out, "linearity.png"))


def detector(found, out):
    cases = [("det", "normal_0", "o"), ("det", "normal_35", "o"), ("det", "normal_50", "o"),
             ("det", "normal_60", "o"), ("det", "a_only", "^"), ("det", "b_only", "v")]
    figure, axes = plt.subplots(figsize=(4.6, 3.4))
    top = 0.0
    for corner in CORNERS:
        for bench, case, marker in cases:
            volts = value(found, bench, f"dv_{case}_mv", corner) / 1e3
            error = value(found, bench, f"err_{case}_db", corner)
            output = K_MW_PER_V * volts / 10 ** (error / 10)
            top = max(top, output)
            label = corner if case == "normal_0" else None
            axes.plot(output, 1e3 * volts, marker, color=COLOURS[corner], ms=4, label=label)
    line = np.linspace(0, 1.1 * top, 50)
    axes.plot(line, 1e3 * line / K_MW_PER_V, color="grey", lw=1, label=f"K = {K_MW_PER_V:g} mW/V")
    axes.set(xlabel="output power (mW)", ylabel="test-pin reading dV (mV)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    axes.set_title("normal mode (o), A only (^), B only (v); transistors", fontsize=8)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "detector.png"), dpi=100)
    plt.close(figure)


ROWS = [
    ("Peak output power at phi = 0", "dBm", "pout", "peak_dbm", EXTRACTED),
    ("Peak output power, core alone with the combiner", "dBm", "core", "peak_dbm", "extracted core"),
    ("Drain efficiency at phi = 0", "%", "pout", "de_pct", EXTRACTED),
    ("Output over all DC power at phi = 0", "%", "pout", "overall_pct", EXTRACTED),
    ("Drain efficiency at phi = 35 deg", "%", "amam", "de_35_pct", EXTRACTED),
    ("Output over all DC power at phi = 35 deg", "%", "amam", "overall_35_pct", EXTRACTED),
    ("Drain efficiency at phi = 60 deg", "%", "amam", "de_60_pct", EXTRACTED),
    ("Output over all DC power at phi = 60 deg", "%", "amam", "overall_60_pct", EXTRACTED),
    ("vdd_pa power at phi = 0", "mW", "pout", "pa_mw", EXTRACTED),
    ("vdd_drv power", "mW", "pout", "drv_mw", EXTRACTED),
    ("vdd_a power", "mW", "pout", "analog_mw", EXTRACTED),
    ("DC power from every supply at phi = 0, register in normal mode", "mW", "tx", "pdc_mw", EXTRACTED),
    ("AM-AM against cos(phi), worst of 35 to 70 deg", "dB", "amam", "err_db", EXTRACTED),
    ("AM-PM against phi = 0, worst of 35 to 70 deg", "deg", "amam", "pm_deg", EXTRACTED),
    *[(f"Second harmonic at rfout, phi = {angle} deg", "dBc", "amam", f"h2_{angle}_dbc", EXTRACTED) for angle in ANGLES],
    *[(f"Third harmonic at rfout, phi = {angle} deg", "dBc", "amam", f"h3_{angle}_dbc", EXTRACTED) for angle in ANGLES],
    ("Output at reset (both off) against peak", "dB", "tx", "off_db", EXTRACTED),
    ("Power from every supply in sleep, drives running", "uW", "tx", "sleep_uw", EXTRACTED),
    ("Power from every supply in sleep with both enables set", "uW", "sleep", "power_uw", EXTRACTED),
    ("Power from every supply with both branches off, in the first 60 ns after a wake, before vb_det settles", "mW",
     "tx", "both_off_mw", EXTRACTED),
    ("Wake from sleep until every self-biased node has settled", "ns", "start", "wake_ns", EXTRACTED),
    ("Test pin ready after a wake from sleep, within 1 % of the peak reading of its zero", "ns", "start", "ready_ns",
     EXTRACTED),
    ("Worst |Vds|, |Vgs| or |Vgd| of the stage and last taper over phi, 50 ohm", "V", "amam", "stress_v", EXTRACTED),
    ("Single-branch output against normal mode at phi = 0", "dB", "det", "a_only_level_db", EXTRACTED),
    ("Test-pin reading error, every active mode, phi = 0 to 60 deg", "dB", "det", "err_db", EXTRACTED),
    ("Test-pin reading dV at peak output", "mV", "det", "dv_normal_0_mv", EXTRACTED),
    ("Test-pin level with both branches off", "V", "det", "zero_v", EXTRACTED),
    ("Test-pin time constant into 10 pF and 1 Mohm", "ns", "det", "tau_ns", EXTRACTED),
    ("Start-up and mode-change settling, worst case", "ns", "start", "settle_ns", EXTRACTED),
    ("Start-up of the bias and enable cell alone", "ns", "bias", "settle_ns", "extracted bias cell"),
    ("Test-pin reading error of the detector alone, recorded output waveforms", "dB", "detector", "err_db",
     "extracted detector"),
    ("Phase margin of each driver's self-bias loop", "deg", "stab", "pm_deg", EXTRACTED),
    ("Model peak output against transistors", "dB", "model", "peak_err_db", "model and extracted blocks"),
    ("Model AM-AM against transistors, worst", "dB", "model", "amam_err_db", "model and extracted blocks"),
    ("Model AM-PM against transistors, worst", "deg", "model", "pm_err_deg", "model and extracted blocks"),
    ("Average drain efficiency, Rayleigh envelope of 8 dB peak-to-average ratio", "%", "model", "avg_eff_pct", "model"),
    ("Average output over all DC power, same envelope", "%", "model", "avg_overall_pct", "model"),
    ("Model vdd_pa power against transistors, worst of 0 to 70 deg", "%", "model", "pa_err_pct", "model and extracted blocks"),
    ("Adjacent-channel power of that envelope (1 MHz spacing and channel)", "dBc", "model", "acp_dbc", "model"),
    ("Driver jitter used by the model, from .noise", "fs", "model", "jitter_fs", "model, estimate"),
]


def number(x):
    return f"{x:.3g}" if abs(x) < 100 else f"{x:.0f}"


def characteristics(found, run):
    lines = [BEGIN, "",
             f"Figures of {run}. Typical is the tt corner, and minimum and maximum are taken over "
             f"{', '.join(CORNERS[:-1])} and {CORNERS[-1]}.", "",
             "| Characteristic | Min | Typ | Max | Unit | Figure | Source |", "|---|---|---|---|---|---|---|"]
    for text, unit, bench, name, source in ROWS:
        values = [found[bench][name][corner] for corner in CORNERS if corner in found.get(bench, {}).get(name, {})]
        if not values or "tt" not in found[bench][name]:
            raise SystemExit(f"the run gives no {bench}.{name} at tt")
        typical = found[bench][name]["tt"]
        low, high = (number(min(values)), number(max(values))) if len(values) > 1 else ("", "")
        lines.append(f"| {text} | {low} | {number(typical)} | {high} | {unit} | {bench}.{name} | {source} |")
    samples = [value for place, value in found["dr"]["range_db"].items() if place not in CORNERS]
    if len(samples) != 30:
        raise SystemExit(f"the run gives {len(samples)} dr samples, not 30")
    lines.append(f"| Outphasing dynamic range at phi = 90 deg, tt, 30 mismatch samples | {number(min(samples))} | "
                 f"{number(float(np.median(samples)))} | {number(max(samples))} | dB | dr.range_db | extracted blocks, mismatch |")
    for corner in ("tt", "ss_cold_low"):
        spread = [value for place, value in found["amam"]["err_db"].items() if place.startswith(f"{corner}_sample_")]
        if len(spread) != 30:
            raise SystemExit(f"the run gives {len(spread)} amam samples at {corner}, not 30")
        lines.append(f"| AM-AM against cos(phi), worst of 35 to 70 deg, {corner}, 30 mismatch samples | "
                     f"{number(min(spread))} | {number(float(np.median(spread)))} | {number(max(spread))} | dB | "
                     "amam.err_db | extracted blocks, mismatch |")
    lines += ["", END]
    return "\n".join(lines)


def budgets(found, run):
    """Each budget against its figure, and the stretch row of average efficiency beside the model's power error."""
    lines = [BUDGETS_BEGIN, "",
             f"From {run}.", "",
             "| Budget | Corner | Figure | Budget | Value | Unit | Met |", "|---|---|---|---|---|---|---|"]
    for text, unit, bench, name, corner, bound, sense in BUDGETS:
        if bench == "dr":
            samples = [figure for place, figure in found["dr"][name].items() if place.startswith(f"{corner}_sample_")]
            if not samples:
                raise SystemExit(f"the run gives no dr samples of {name} at {corner}")
            figure = float(np.median(samples))
        else:
            figure = value(found, bench, name, corner)
        met = figure <= bound if sense == "max" else figure >= bound
        limit = f"{bound} or {'less' if sense == 'max' else 'more'}"
        lines.append(f"| {text} | {corner} | {bench}.{name} | {limit} | {number(figure)} | {unit} | "
                     f"{'yes' if met else 'no'} |")
    lines += ["", "The stretch row average_efficiency (15 % or more at every corner) beside the model's error on "
              "vdd_pa power, the worst over phi = 0 to 70 deg against the transistors. The last two columns scale "
              "the model's average by its least and greatest power error.", "",
              "| Corner | model.avg_eff_pct (%) | model.pa_err_signed_pct (%) | Low (%) | High (%) |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        lines.append(f"| {corner} | {number(value(found, 'model', 'avg_eff_pct', corner))} | "
                     f"{value(found, 'model', 'pa_err_signed_pct', corner):+.1f} | "
                     f"{number(value(found, 'model', 'avg_eff_low_pct', corner))} | "
                     f"{number(value(found, 'model', 'avg_eff_high_pct', corner))} |")
    lines += ["", BUDGETS_END]
    return "\n".join(lines)


def loads(found, run):
    """Each figure of the load testbench by load, at tt and worst over the corners."""
    lines = [LOAD_BEGIN, "",
             f"From the load testbench of {run}, on the extracted blocks. Each cell gives tt, then the worst over the "
             "five corners in brackets.", "",
             "| Figure | " + " | ".join(LOADS.values()) + " |", "|---|" + "---|" * len(LOADS)]
    for text, name, pick in LOAD_FIGURES:
        cells = []
        for load in LOADS:
            values = [value(found, "load", f"{name}_{load}", corner) for corner in CORNERS]
            shown = (lambda x: f"{x:.3f}") if name == "stress_v" else number
            cells.append(f"{shown(value(found, 'load', f'{name}_{load}', 'tt'))} ({shown(pick(values))})")
        lines.append(f"| {text} | " + " | ".join(cells) + " |")
    lines += ["", LOAD_END]
    return "\n".join(lines)


def skew(found, run):
    """The model's AM-AM, AM-PM and outphasing range against skew between the drives, at tt and worst over the corners."""
    lines = [SKEW_BEGIN, "",
             f"From the model of {run}, with matched branches and either drive late by the skew, the worse of "
             "the two. The worst column is taken over the five corners.", "",
             "| Skew (ps) | AM-AM at tt (dB) | AM-AM, worst (dB) | AM-PM at tt (deg) | AM-PM, worst (deg) | "
             "Range at tt (dB) | Range, least (dB) |", "|---|---|---|---|---|---|---|"]
    for ps in SKEWS_PS:
        cells = []
        for name, pick in (("amam_db", max), ("pm_deg", lambda values: max(values, key=abs)), ("range_db", min)):
            values = [value(found, "model", f"skew_{ps}ps_{name}", corner) for corner in CORNERS]
            cells += [number(value(found, "model", f"skew_{ps}ps_{name}", "tt")), number(pick(values))]
        lines.append(f"| {ps} | " + " | ".join(cells) + " |")
    lines += ["", SKEW_END]
    return "\n".join(lines)


def drawn_pins(path=PINS):
    """{pin: (layer, [width of each piece along the edge in um])} from the list that the layout script writes."""
    pins = {}
    try:
        lines = open(path, encoding="utf-8").read().splitlines()
    except OSError as error:
        raise SystemExit(f"cannot read {path} ({error.strerror}): run make first") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            name, layer, width = fields
            width = float(width)
        except ValueError:
            raise SystemExit(f"{path}:{number}: not a pin, layer and width: {line!r}") from None
        if layer not in METALS or not width > 0:
            raise SystemExit(f"{path}:{number}: no metal layer or no width: {line!r}")
        if name in pins and pins[name][0] != layer:
            raise SystemExit(f"{path}:{number}: {name} on two layers")
        pins.setdefault(name, (layer, []))[1].append(width)
    return pins


def current_limits(path=TECHLEF):
    """{metal: (average, rms) in mA per um} from the kit's technology LEF (junction at 90 C)."""
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error.strerror}") from None
    limits = {}
    for name, body in re.findall(r"^LAYER (met\d)\s*$(.*?)^END \1", text, re.M | re.S):
        average = re.search(r"DCCURRENTDENSITY AVERAGE ([\d.]+) ;", body)
        rms = re.search(r"ACCURRENTDENSITY RMS ([\d.]+) ;", body)
        if average and rms:
            limits[name] = (float(average[1]), float(rms[1]))
    if set(limits) != set(METALS.values()):
        raise SystemExit(f"{path} gives average and rms limits for {sorted(limits)}, not met1 to met5")
    return limits


def supply_currents(found, run, pins, limits):
    """The supply pins' currents at ff_cold from pout against their drawn widths and the kit's limits."""
    lines = [CURRENTS_BEGIN, "",
             f"Current in each supply pin of the drawn core at ff_cold (ff, 1.98 V, 0 C) at phi = 0, from pout in "
             f"{run}, with the core simulated from its extraction (capacitance only). The vss current is found "
             "by Kirchhoff's law over the core's other pins. The limits are the kit's for the pin's metal at a "
             "junction of 90 C (technology LEF of sky130_fd_sc_hd), times its drawn width along the core's edge.",
             "",
             "| Pin | Metal | Drawn width (um) | Average (mA) | rms (mA) | Peak (mA) | Average limit (mA) | "
             "rms limit (mA) | Average over its limit | rms over its limit |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    supplies = ("vdd_pa", "vdd_drv", "vss")
    for pin in supplies:
        if pin not in pins:
            raise SystemExit(f"the layout gives no pin {pin}")
    for pin in supplies:
        layer, widths = pins[pin]
        metal = METALS[layer]
        width = sum(widths)
        drawn = f"{width:.1f}" if len(widths) == 1 else f"{width:.1f} ({len(widths)} pins of {widths[0]:.1f})"
        average, rms, peak = (value(found, "pout", f"i{pin}_{kind}_ma", "ff_cold") for kind in ("avg", "rms", "peak"))
        most, most_rms = (width * density for density in limits[metal])
        lines.append(f"| {pin} | {metal} | {drawn} | {number(average)} | {number(rms)} | {number(peak)} | "
                     f"{number(most)} | {number(most_rms)} | {100 * average / most:.0f} % | {100 * rms / most_rms:.0f} % |")
    lines += ["", CURRENTS_END]
    return "\n".join(lines)


def replace(text, begin, end, table, sheet):
    if begin not in text or end not in text:
        raise SystemExit(f"{sheet} has no section marked {begin}")
    return text[:text.index(begin)] + table + text[text.index(end) + len(end):]


def currents_only(folder, run):
    found, _ = figures(os.path.abspath(folder))
    sheet = os.path.join(ROOT, "doc", "datasheet.md")
    text = open(sheet, encoding="utf-8").read()
    table = supply_currents(found, run, drawn_pins(), current_limits())
    with open(sheet, "w", encoding="utf-8") as handle:
        handle.write(replace(text, CURRENTS_BEGIN, CURRENTS_END, table, sheet))
    print(f"wrote the supply-current table of {sheet} from {folder}")


def main():
    if len(sys.argv) in (3, 4) and sys.argv[1] == "--currents":
        return currents_only(sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "the run in " + sys.argv[2])
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__)
    folder = os.path.abspath(sys.argv[1])
    out = os.path.abspath(sys.argv[2]) if len(sys.argv) == 3 else os.path.join(ROOT, "doc")
    os.makedirs(out, exist_ok=True)
    found, silent = figures(os.path.join(folder, "outphase"))
    for config, bench in (("outphase_core", "core"), ("outphase_bias", "bias"), ("outphase_det", "detector")):
        block, _ = figures(os.path.join(folder, config))
        found[bench] = block[bench]
    if silent:
        raise SystemExit(f"runs without figures: {dict(silent)}")
    model = models(folder)
    backoff(found, model, out)
    linearity(found, model, out)
    detector(found, out)

    sheet = os.path.join(ROOT, "doc", "datasheet.md")
    text = open(sheet, encoding="utf-8").read()
    run = os.environ.get("DATASHEET_RUN", "the sign-off run in " + folder)
    text = replace(text, BEGIN, END, characteristics(found, run), sheet)
    text = replace(text, CURRENTS_BEGIN, CURRENTS_END, supply_currents(found, run, drawn_pins(), current_limits()), sheet)
    text = replace(text, SKEW_BEGIN, SKEW_END, skew(found, run), sheet)
    text = replace(text, LOAD_BEGIN, LOAD_END, loads(found, run), sheet)
    text = replace(text, BUDGETS_BEGIN, BUDGETS_END, budgets(found, run), sheet)
    with open(os.path.join(out, "datasheet.md"), "w", encoding="utf-8") as handle:
        handle.write(text)
    print(f"wrote backoff.png, linearity.png, detector.png and datasheet.md in {out}")


if __name__ == "__main__":
    main()
