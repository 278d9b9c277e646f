import json
import math
import os
import re

import numpy as np

from meas import MeasureError, netlist, record
from meas.amam import ANGLES as SWEEP_ANGLES, deviations
from meas.bench import WINDOW, drive_phase, load, segment, supply_mw, worst, wrap
from meas.edges import crossings
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import F0, phasor
from model import ModelError, envelope
from model.combiner import MIM, loaded, wire_loads
from model.fit import branch_points, edge_time, on_resistance, polynomial
from model.spice import assignments, evaluate, subckt
from model.transmitter import HARMONICS, LOAD_OHM, Transmitter

COMBINER = "spice/outphase_comb.spice"
TRANSMITTER = "spice/outphase_rf.spice"
BRANCH_DECK = "benches/model.sp"
SWEEP_DECK = "benches/amam.sp"
AC_DECK = "benches/model_ac.sp"
NOISE_DECK = "benches/model_noise.sp"
MISMATCH_DECK = "benches/model_mismatch.sp"
MISMATCH_SEEDS = tuple(range(1, 10))
BRANCH_ANGLES = {1: 10, 2: 25, 3: 45, 4: 65, 5: 80}
BRANCHES = {"a": 1, "b": -1}
STAGE_CURRENT = "l.xdut.xcomb.lh{branch}#branch"
BRANCH_COLUMNS = ["v(phi)", "v(ea)", "v(eb)", "v(xdut.pa_a)", "v(xdut.pa_b)", STAGE_CURRENT.format(branch="a"),
                  STAGE_CURRENT.format(branch="b"), "drain_a", "drain_b", "v(vdd_pa)", "i(vpa)"]
SWEEP_COLUMNS = ["v(phi)", "v(ea)", "v(eb)", "v(rfout)", "v(vdd_pa)", "i(vpa)", "v(vdd_drv)", "i(vdrv)", "v(vdd_a)",
                 "i(va)"]
# skew between ina and inb, each taken with either drive late
SKEWS_PS = (0, 2, 5, 10, 20)
MISMATCH_COLUMNS = ["v(xdut.pa_a)", "v(xdut.pa_b)", STAGE_CURRENT.format(branch="a"), STAGE_CURRENT.format(branch="b")]
NOISE_BAND_HZ = (10e3, 20e9)
RECORD_SAMPLES = 2 ** 18
PAPR_DB = 8.0
SEED = 1400


def mim_sizes(text):
    """Each distinct (w, l) of the combiner's MIM capacitors."""
    _, body = subckt(text, "outphase_comb")
    params, sizes = {}, []
    for line in body:
        words = line.split()
        if words[0].lower() == ".param":
            for key, value in assignments(words[1:]).items():
                params[key] = evaluate(value, params)
        elif words[0].lower().startswith("x") and len(words) > 3 and words[3].lower() == MIM:
            size = assignments(words[4:])
            pair = (evaluate(size["w"], params), evaluate(size["l"], params))
            if pair not in sizes:
                sizes.append(pair)
    if not sizes:
        raise MeasureError("the combiner holds no MIM capacitor")
    return sizes


def small_signal(folder, header, cells_path, sizes):
    """The detector's input admittance at each harmonic and each MIM size's capacitance at f0."""
    text, _ = netlist.compose(AC_DECK, header, cells_path)
    probes = "\n".join(f"vmim{k} mim{k} 0 dc 0 ac 1\nxmim{k} mim{k} 0 {MIM} w={w} l={l} mult=1"
                       for k, (w, l) in enumerate(sizes))
    lets = "\n".join(f"let mim{k}_im = -imag(i(vmim{k}))" for k in range(len(sizes)))
    vectors = " ".join(f"mim{k}_im" for k in range(len(sizes)))
    text = text.replace("<mim>", probes).replace("<mim_lets>", lets).replace("<mim_vectors>", vectors)
    netlist.simulate(text, folder, "model_ac", "model_ac.log")
    names = ["det_re", "det_im", *[f"mim{k}_im" for k in range(len(sizes))]]
    data = record.read(record.locate("model_ac.dat", folder), names, scale="frequency")
    frequency = data["frequency"]
    harmonics = np.rint(frequency / F0).astype(int)
    if list(harmonics) != list(range(1, 10)) or np.max(np.abs(frequency / F0 - harmonics)) > 1e-6:
        raise MeasureError("model_ac.dat does not hold the harmonics 1 to 9 of f0")
    detector = {int(n): complex(re_, im_) for n, re_, im_ in zip(harmonics, data["det_re"], data["det_im"])}
    mim = {}
    for k, size in enumerate(sizes):
        farad = data[f"mim{k}_im"] / (2 * math.pi * frequency)
        if not farad[0] > 0 or np.ptp(farad) > 1e-3 * farad[0]:
            raise MeasureError(f"the MIM capacitor {size[0]} x {size[1]} um is no plain capacitor")
        mim[size] = float(farad[0])
    return detector, mim


def branch_runs(data, table, wires):
    """At each angle of the branch run: phi, vdd, drive phase, vdd_pa power, and each branch's stage
    output voltage and current phasors at every harmonic, with the on-resistances fitted there."""
    t = data["time"]
    rows = []
    for number, angle in BRANCH_ANGLES.items():
        _, end = segment(table, number)
        start = end - WINDOW
        inside = (t >= start) & (t <= end)
        held = data["v(phi)"][inside].mean()
        if abs(held - angle) > 0.01:
            raise MeasureError(f"branch segment {number} holds phi = {held:.3f} deg, not {angle}")
        row = {"phi": math.radians(angle), "vdd": data["v(vdd_pa)"][inside].mean(),
               "drive": math.radians(drive_phase(data, end)), "supply_mw": supply_mw(data, "vdd_pa", "vpa", start, end)}
        for branch in BRANCHES:
            volts = data[f"v(xdut.pa_{branch})"]
            amps = data[STAGE_CURRENT.format(branch=branch)] + wires[f"pa_{branch}"] * np.gradient(volts, t)
            row[f"on_{branch}"] = on_resistance(t[inside], volts[inside], amps[inside], row["vdd"], F0)
            for harmonic in HARMONICS:
                settled_phasor(t, volts, end, f0=harmonic * F0, periods=16 * harmonic)
                row[f"v_{branch}", harmonic] = phasor(t, volts, start, 16 * harmonic, f0=harmonic * F0)
                row[f"i_{branch}", harmonic] = phasor(t, amps, start, 16 * harmonic, f0=harmonic * F0)
        rows.append(row)
    return rows


def fit(rows):
    """The model's parameters from the branch runs."""
    on = float(np.mean([np.mean(row[f"on_{branch}"]) for row in rows for branch in BRANCHES]))
    phi = np.array([row["phi"] for row in rows])
    vdd = float(np.mean([row["vdd"] for row in rows]))
    drive = np.array([row["drive"] for row in rows])
    parameters = {"f0": F0, "vdd": vdd, "on_resistance": on, "loss_mw": 0.0}
    ratios, points = [], {}
    for branch, sign in BRANCHES.items():
        first = np.array([row[f"v_{branch}", 1] + on * row[f"i_{branch}", 1] for row in rows])
        third = np.array([row[f"v_{branch}", 3] + on * row[f"i_{branch}", 3] for row in rows])
        ratios.extend(np.abs(third) / np.abs(first))
        gain, phase = branch_points(phi, first, drive, sign, vdd)
        points[branch] = (gain, phase)
        parameters[f"gain_{branch}"] = polynomial(phi, gain)
        parameters[f"phase_{branch}"] = polynomial(phi, phase)
    parameters["third_over_first"] = float(np.mean(ratios))
    parameters["edge"] = edge_time(parameters["third_over_first"], F0)
    return parameters, points


def sample_header(text, seed):
    """signoff's header for a corner without samples, with the kit's mismatch switched on and the
    seed set to `seed`."""
    text, switched = re.subn(r"(?im)^\.param\s+mc_mm_switch\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    text, seeded = re.subn(r"(?im)^(\.option\b.*?\bseed\s*=\s*)\d+\b", rf"\g<1>{int(seed)}", text)
    if switched != 1 or seeded != 1:
        raise MeasureError("the header does not hold one .param MC_MM_SWITCH=0 and one .option seed, "
                           "so no mismatch sample can be made from it")
    return text


def branch_sources(data, on, wires):
    """Each branch's source phasor (stage output plus its on-resistance drop) over the last window
    of a record, once settled."""
    t = data["time"]
    result = {}
    for branch in BRANCHES:
        volts = data[f"v(xdut.pa_{branch})"]
        amps = data[STAGE_CURRENT.format(branch=branch)] + wires[f"pa_{branch}"] * np.gradient(volts, t)
        result[branch] = settled_phasor(t, volts + on * amps, t[-1])
    return result


def imbalance(sample, reference, f0=F0):
    """Branch A against branch B in a sample, less the same in the reference: the amplitude
    difference over the mean amplitude, and A's delay less B's in seconds."""
    try:
        values = [complex(sources[branch]) for sources in (sample, reference) for branch in BRANCHES]
    except (KeyError, TypeError, ValueError):
        raise MeasureError("a branch source is missing or is not a phasor") from None
    if not all(math.isfinite(abs(value)) and abs(value) > 0 for value in values):
        raise MeasureError("a branch source is zero or not finite")
    sample_a, sample_b, reference_a, reference_b = values
    ratio = (sample_a / sample_b) / (reference_a / reference_b)
    return 2 * (abs(ratio) - 1) / (abs(ratio) + 1), -np.angle(ratio) / (2 * math.pi * f0)


def median_and_worst(values):
    """Indices of the median sample and of the worst, the one with the highest value (an
    adjacent-channel power in dBc, or a null at phi = 90 deg in dB)."""
    try:
        figures = np.asarray(values, float)
    except (TypeError, ValueError):
        raise MeasureError("the samples' figures are not numbers") from None
    if figures.ndim != 1 or len(figures) < 3 or not np.all(np.isfinite(figures)):
        raise MeasureError(f"the median and worst need three or more finite figures, not {values!r}")
    order = np.argsort(figures, kind="stable")
    return int(order[len(figures) // 2]), int(order[-1])


def power_errors(model_mw, transistor_mw):
    """The model's power against the transistors' at each angle, in %, and the signed worst."""
    if not model_mw or set(model_mw) != set(transistor_mw):
        raise MeasureError(f"the model gives power at {sorted(model_mw)} deg and the transistors at "
                           f"{sorted(transistor_mw)} deg")
    errors = {}
    for angle in transistor_mw:
        try:
            model_value, transistor_value = float(model_mw[angle]), float(transistor_mw[angle])
        except (TypeError, ValueError):
            raise MeasureError(f"the power at {angle} deg is not a number") from None
        if not (math.isfinite(model_value) and transistor_value > 0 and math.isfinite(transistor_value)):
            raise MeasureError(f"no power to compare at {angle} deg ({model_value} and {transistor_value} mW)")
        errors[angle] = 100 * (model_value / transistor_value - 1)
    return errors, max(errors.values(), key=abs)


def mismatch_runs(folder, header, cells_path, on, wires):
    """The nominal transmitter and each fixed-seed mismatch sample at phi = 0: each sample's
    imbalance and skew against the nominal, and the analysis time of the runs."""
    text = open(header, encoding="utf-8").read()
    seconds, sources = 0.0, {}
    for seed in (None, *MISMATCH_SEEDS):
        name = "model_mismatch_nominal" if seed is None else f"model_mismatch_{seed}"
        path = header
        if seed is not None:
            path = os.path.join(folder, f"{name}_header.spice")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(sample_header(text, seed))
        deck, cells = netlist.compose(MISMATCH_DECK, path, cells_path)
        logged = netlist.simulate(netlist.fill(deck, cells, {"record": f"{name}.dat"}), folder, name, f"{name}.log")
        seconds += analysis_seconds(logged, name)
        data = record.read(record.locate(f"{name}.dat", folder), MISMATCH_COLUMNS)
        sources[seed] = branch_sources(data, on, wires)
    return drawn([imbalance(sources[seed], sources[None]) for seed in MISMATCH_SEEDS]), seconds


def drawn(offsets):
    """The samples' (imbalance, skew), failing if one repeats another or the nominal, because its
    seed or the mismatch switch then never reached the kit's draws."""
    offsets = [tuple(map(float, offset)) for offset in offsets]
    if len(set(offsets)) < len(offsets) or (0.0, 0.0) in offsets:
        raise MeasureError("a mismatch sample repeats another or the nominal")
    return offsets


def noise_jitter(folder, data, table):
    """Each driver's rms jitter: its inverter output's noise from .noise over the band, over the
    slope of that node at its crossings in the branch run at the first angle."""
    t = data["time"]
    _, end = segment(table, 1)
    result = {}
    for branch in BRANCHES:
        spectrum = record.read(record.locate(f"model_noise_{branch}.dat", folder), [f"noise_{branch}"],
                               scale="frequency")
        frequency, density = spectrum["frequency"], spectrum[f"noise_{branch}"]
        band = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
        if band.sum() < 10:
            raise MeasureError(f"model_noise_{branch}.dat does not span {NOISE_BAND_HZ} Hz")
        volts = math.sqrt(np.trapezoid(density[band] ** 2, frequency[band]))
        drain = data[f"drain_{branch}"]
        inside = (t >= end - WINDOW) & (t <= end)
        level = drain[inside].mean()
        slope = np.abs(np.gradient(drain, t))
        found = [slope[np.argmin(np.abs(t - edge))] for rising in (True, False)
                 for edge in crossings(t, drain, level, rising, end - WINDOW, end)]
        if len(found) < 8:
            raise MeasureError(f"driver {branch}'s inverter output crosses its mean {len(found)} times")
        result[branch] = (volts, float(np.median(found)))
    return result


def main():
    folder = record.locate("")
    header, cells_path = netlist.supplied()
    comb_text = open(COMBINER, encoding="utf-8").read()
    rf_text = open(TRANSMITTER, encoding="utf-8").read()

    # transistor runs: branches at five phi, the transmitter's phi sweep, and the drivers' noise
    seconds = 0.0
    for deck, name in ((BRANCH_DECK, "model"), (SWEEP_DECK, "amam"), (NOISE_DECK, "model_noise")):
        text, cells = netlist.compose(deck, header, cells_path)
        logged = netlist.simulate(netlist.fill(text, cells), folder, name, f"{name}.log")
        seconds += analysis_seconds(logged, name)
    detector, mim = small_signal(folder, header, cells_path, mim_sizes(comb_text))
    seconds += analysis_seconds(open(os.path.join(folder, "model_ac.log"), encoding="utf-8").read(), "model_ac")

    # parameters
    wires = wire_loads(rf_text, ["pa_a", "pa_b"])
    branch_data, branch_table = load("model", BRANCH_COLUMNS)
    rows = branch_runs(branch_data, branch_table, wires)
    parameters, points = fit(rows)
    network = loaded(comb_text, rf_text, lambda w, l: mim[w, l], detector)
    transmitter = Transmitter(network, parameters)
    losses = [row["supply_mw"] - transmitter.network_mw(row["phi"]) for row in rows]
    parameters["loss_mw"] = float(np.mean(losses))
    transmitter = Transmitter(network, parameters)
    jitter = noise_jitter(folder, branch_data, branch_table)

    # branch imbalance of the mismatch samples, each in the model
    offsets, mismatch_seconds = mismatch_runs(folder, header, cells_path, parameters["on_resistance"], wires)
    seconds += mismatch_seconds
    samples = [transmitter.imbalanced(*offset) for offset in offsets]
    nulls = [sample.null_db() for sample in samples]

    # the transistor transmitter: peak at phi = 0 and its sweep
    sweep, table = load("amam", SWEEP_COLUMNS)
    amplitude, phase, pa_mw, other_mw = {}, {}, {}, {}
    for number, angle in SWEEP_ANGLES.items():
        _, end = segment(table, number)
        held = sweep["v(phi)"][(sweep["time"] >= end - WINDOW) & (sweep["time"] <= end)].mean()
        if abs(held - angle) > 0.01:
            raise MeasureError(f"sweep segment {number} holds phi = {held:.3f} deg, not {angle}")
        out = settled_phasor(sweep["time"], sweep["v(rfout)"], end)
        amplitude[angle] = abs(out)
        phase[angle] = wrap(math.degrees(np.angle(out)) - drive_phase(sweep, end))
        pa_mw[angle] = supply_mw(sweep, "vdd_pa", "vpa", end - WINDOW, end)
        other_mw[angle] = (supply_mw(sweep, "vdd_drv", "vdrv", end - WINDOW, end)
                           + supply_mw(sweep, "vdd_a", "va", end - WINDOW, end))
    am, pm = deviations(amplitude, phase)
    angles = [angle for angle in SWEEP_ANGLES.values() if angle]
    model_am, model_pm = transmitter.sweep(angles)
    peak_mw = 1e3 * amplitude[0] ** 2 / (2 * LOAD_OHM)
    model_peak_mw = float(transmitter.output_mw(0.0))

    # the long record
    level, carrier = envelope.rayleigh(RECORD_SAMPLES, PAPR_DB, SEED)
    phi = envelope.outphasing(level)
    generator = np.random.default_rng(SEED + 1)
    phase_noise = []
    for branch in BRANCHES:
        volts, slope = jitter[branch]
        density = (2 * math.pi * F0 * volts / slope) ** 2 / F0
        phase_noise.append(generator.standard_normal(len(phi)) * math.sqrt(density * envelope.RATE_HZ / 2))
    out = transmitter.output(phi, jitter=phase_noise) * np.exp(1j * carrier)
    average = 100 * np.mean(transmitter.output_mw(phi)) / np.mean(transmitter.supply_mw(phi))

    # the drivers and the analog supply draw nearly the same at every angle, so their mean over the
    # sweep stands in for the envelope's
    other = float(np.mean(list(other_mw.values())))
    overall = 100 * np.mean(transmitter.output_mw(phi)) / (np.mean(transmitter.supply_mw(phi)) + other)

    # samples ranked by their adjacent-channel power, and the one with the highest null beside them
    acp = [envelope.adjacent_dbc(sample.output(phi, jitter=phase_noise) * np.exp(1j * carrier)) for sample in samples]
    median, worst_sample = median_and_worst(acp)
    ranked = (("median", median), ("worst", worst_sample), ("highest_null", median_and_worst(nulls)[1]))

    # vdd_pa power against the transistor sweep
    model_pa_mw = {angle: float(transmitter.supply_mw(math.radians(angle))) for angle in SWEEP_ANGLES.values()}
    pa_err, pa_worst = power_errors(model_pa_mw, pa_mw)

    figure("peak_err_db", abs(10 * math.log10(model_peak_mw / peak_mw)))
    figure("peak_diff_db", 10 * math.log10(model_peak_mw / peak_mw))
    figure("peak_dbm", 10 * math.log10(model_peak_mw))
    figure("transistor_peak_dbm", 10 * math.log10(peak_mw))
    figure("amam_err_db", worst(model_am - np.array([am[angle] for angle in angles])))
    figure("pm_err_deg", worst(model_pm - np.array([pm[angle] for angle in angles])))
    figure("amam_db", worst(model_am))
    figure("pm_deg", worst(model_pm))
    for angle, model_value, model_phase in zip(angles, model_am, model_pm):
        figure(f"am_{angle}_db", model_value)
        figure(f"transistor_am_{angle}_db", am[angle])
        figure(f"pm_{angle}_deg", model_phase)
        figure(f"transistor_pm_{angle}_deg", pm[angle])
    figure("de_pct", 100 * model_peak_mw / float(transmitter.supply_mw(0.0)))
    figure("transistor_de_pct", 100 * peak_mw / pa_mw[0])
    figure("avg_eff_pct", average)
    figure("avg_overall_pct", overall)
    figure("other_mw", other)
    figure("papr_db", envelope.papr_db(level))
    figure("acp_dbc", envelope.adjacent_dbc(out))
    figure("null_db", transmitter.null_db())
    for kind, index in ranked:
        figure(f"acp_{kind}_dbc", acp[index])
        figure(f"null_{kind}_db", nulls[index])
        figure(f"imbalance_{kind}_pct", 100 * offsets[index][0])
        figure(f"skew_{kind}_ps", 1e12 * offsets[index][1])
        figure(f"seed_{kind}", MISMATCH_SEEDS[index])
    figure("mismatch_samples", len(offsets))
    spread = np.std(np.array(offsets), axis=0, ddof=1)
    figure("imbalance_sigma_pct", 100 * spread[0])
    figure("skew_sigma_ps", 1e12 * spread[1])
    figure("mismatch_cpu_s", mismatch_seconds)
    figure("pa_err_pct", abs(pa_worst))
    figure("pa_err_signed_pct", pa_worst)
    # the average efficiency scaled by the least and greatest power error
    figure("avg_eff_low_pct", average * (1 + min(pa_err.values()) / 100))
    figure("avg_eff_high_pct", average * (1 + max(pa_err.values()) / 100))
    for angle in SWEEP_ANGLES.values():
        figure(f"pa_{angle}_mw", model_pa_mw[angle])
        figure(f"transistor_pa_{angle}_mw", pa_mw[angle])
        figure(f"pa_err_{angle}_pct", pa_err[angle])
    figure("acp_clip_dbc", envelope.adjacent_dbc(level * np.exp(1j * carrier)))
    for skew in SKEWS_PS:
        skewed = [transmitter.imbalanced(0.0, sign * skew * 1e-12) for sign in (1, -1)]
        swept = [each.sweep(angles) for each in skewed]
        figure(f"skew_{skew}ps_amam_db", max(worst(am) for am, _ in swept))
        figure(f"skew_{skew}ps_pm_deg", max(worst(pm) for _, pm in swept))
        figure(f"skew_{skew}ps_range_db", min(-each.null_db() for each in skewed))
    figure("channel_spacing_mhz", envelope.SPACING_HZ / 1e6)
    figure("channel_bandwidth_mhz", envelope.CHANNEL_HZ / 1e6)
    figure("signal_bandwidth_mhz", envelope.SIGNAL_HZ / 1e6)
    for branch in BRANCHES:
        volts, slope = jitter[branch]
        figure(f"jitter_{branch}_fs", 1e15 * volts / slope)
        figure(f"noise_{branch}_uv", 1e6 * volts)
        figure(f"slope_{branch}_v_per_ns", slope * 1e-9)
    figure("jitter_fs", 1e15 * max(volts / slope for volts, slope in jitter.values()))
    figure("on_resistance_ohm", parameters["on_resistance"])
    figure("edge_ps", 1e12 * parameters["edge"])
    figure("third_over_first", parameters["third_over_first"])
    figure("loss_mw", parameters["loss_mw"])
    figure("loss_spread_mw", float(np.ptp(losses)))
    for branch in BRANCHES:
        gain, phase_points = points[branch]
        for angle, g, theta in zip(BRANCH_ANGLES.values(), gain, phase_points):
            figure(f"gain_{branch}_{angle}", g)
            figure(f"phase_{branch}_{angle}_deg", math.degrees(theta))
    write_parameters(folder, parameters, mim, detector,
                     [[seed, *offset, null] for seed, offset, null in zip(MISMATCH_SEEDS, offsets, nulls)])
    figure("cpu_s", seconds)


def analysis_seconds(logged, name):
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", logged)
    if not found:
        raise MeasureError(f"{name}.log gives no analysis time")
    return sum(float(value) for value in found)


def write_parameters(folder, parameters, mim, detector, samples=()):
    """The fitted parameters and network values, for the datasheet's curves, with each mismatch
    sample's seed, imbalance, skew (s) and null (dB)."""
    table = {key: (value.tolist() if isinstance(value, np.ndarray) else value) for key, value in parameters.items()}
    table["mim_farad"] = [[w, l, farad] for (w, l), farad in mim.items()]
    table["detector_siemens"] = {str(n): [y.real, y.imag] for n, y in detector.items()}
    table["mismatch_samples"] = [list(map(float, sample)) for sample in samples]
    with open(os.path.join(folder, "model_parameters.json"), "w", encoding="utf-8") as handle:
        json.dump(table, handle, indent=1)


def rebuilt(folder):
    """The model of one corner, rebuilt from the parameters that its run wrote."""
    try:
        table = json.load(open(os.path.join(folder, "model_parameters.json"), encoding="utf-8"))
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the model's parameters in {folder}: {error}") from None
    table.pop("mismatch_samples", None)
    mim = {(w, l): farad for w, l, farad in table.pop("mim_farad")}
    detector = {int(n): complex(*value) for n, value in table.pop("detector_siemens").items()}
    comb_text = open(COMBINER, encoding="utf-8").read()
    rf_text = open(TRANSMITTER, encoding="utf-8").read()
    return Transmitter(loaded(comb_text, rf_text, lambda w, l: mim[w, l], detector), table)


def bench():
    try:
        main()
    except ModelError as error:
        raise MeasureError(str(error)) from None


if __name__ == "__main__":
    run(bench)
