import math
import pathlib

import numpy as np
import pytest

from model import ModelError, envelope
from model.combiner import Network, combiner, loaded, wire_loads
from model.fit import branch_points, edge_time, on_resistance, polynomial
from model.spice import evaluate, number
from model.transmitter import Transmitter

ROOT = pathlib.Path(__file__).resolve().parent.parent
COMBINER = (ROOT / "spice" / "outphase_comb.spice").read_text()
TRANSMITTER = (ROOT / "spice" / "outphase_rf.spice").read_text()
F0 = 1.4e9
ANGLES = np.radians([0, 20, 35, 50, 60, 70, 80, 85])


def mim(w, l):
    return 2e-15 * (w + 0.15) * (l + 0.15)


def parameters(**changes):
    table = {"f0": F0, "vdd": 1.8, "on_resistance": 12.0, "edge": 15e-12, "loss_mw": 1.5,
             "gain_a": [1.0], "gain_b": [1.0], "phase_a": [0.3], "phase_b": [0.3]}
    table.update(changes)
    return table


def transmitter(**changes):
    detector = {n: complex(1e-4, 2 * math.pi * n * F0 * 0.2e-12) for n in (1, 3, 5, 7, 9)}
    return Transmitter(loaded(COMBINER, TRANSMITTER, mim, detector), parameters(**changes))


def test_spice_numbers_and_expressions():
    assert number("26n") == pytest.approx(26e-9)
    assert number("1.4g") == pytest.approx(1.4e9)
    assert number("1meg") == pytest.approx(1e6)
    assert number("1m") == pytest.approx(1e-3)
    assert evaluate("{2*3.14159265*f0*lp/q}", {"f0": 1.4e9, "lp": 26e-9, "q": 10}) == pytest.approx(22.87, abs=0.01)
    with pytest.raises(ModelError):
        evaluate("{2*f1}", {"f0": 1.0})
    with pytest.raises(ModelError):
        number("abc")


def test_series_resistor_and_inductor_known_answer():
    network = Network()
    network.resistor("pa_a", "x", 30.0)
    network.inductor("l1", "x", "0", 5e-9)
    network.resistor("pa_b", "0", 100.0)
    _, currents = network.solve(F0, ("pa_a", "pa_b"), 10.0)
    assert currents[0][0] == pytest.approx(1 / (40 + 2j * math.pi * F0 * 5e-9))
    assert currents[1][1] == pytest.approx(1 / 110)
    assert currents[0][1] == pytest.approx(0)


def test_coupled_inductors_known_answer():
    # an open secondary leaves the primary's own reactance; a shorted one leaves L1 (1 - k^2)
    k, l1, l2 = 0.8, 20e-9, 5e-9
    for short, expected in ((False, l1), (True, l1 * (1 - k ** 2))):
        network = Network()
        network.inductor("lp", "pa_a", "0", l1)
        network.inductor("ls", "s", "0", l2)
        network.coupling("lp", "ls", k)
        network.resistor("s", "0", 1e-6 if short else 1e9)
        network.resistor("pa_b", "0", 50.0)
        _, currents = network.solve(F0, ("pa_a", "pa_b"), 1.0)
        impedance = 1 / currents[0][0] - 1.0
        assert impedance.imag / (2 * math.pi * F0) == pytest.approx(expected, rel=1e-3)


def test_matched_branches_give_cos_phi_and_constant_phase():
    model = transmitter()
    amam, ampm = model.sweep(np.degrees(ANGLES[1:]))
    assert np.max(np.abs(amam)) < 1e-9
    assert np.max(np.abs(ampm)) < 1e-9


@pytest.mark.parametrize("imbalance", [0.02, -0.05])
def test_amplitude_imbalance_turns_the_phase(imbalance):
    model = transmitter(gain_a=[1 + imbalance / 2], gain_b=[1 - imbalance / 2])
    _, ampm = model.sweep(np.degrees(ANGLES[1:]))
    expected = np.degrees(np.arctan(imbalance * np.tan(ANGLES[1:]) / 2))
    assert ampm == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("imbalance", [0.04, -0.01])
def test_gain_imbalance_alone_sets_the_null(imbalance):
    model = transmitter(imbalance=imbalance)
    assert model.null_db() == pytest.approx(20 * math.log10(abs(imbalance) / 2), abs=1e-6)
    assert transmitter().null_db() < -200


@pytest.mark.parametrize("skew", [2e-12, -0.5e-12])
def test_skew_delays_branch_a_against_branch_b(skew):
    model = transmitter(skew=skew)
    a, b = model.sources(0.0, 1)
    assert np.angle(a / b) == pytest.approx(-2 * math.pi * F0 * skew, abs=1e-12)
    a3, b3 = model.sources(0.0, 3)
    assert np.angle(a3 / b3) == pytest.approx(-6 * math.pi * F0 * skew, abs=1e-12)
    assert model.null_db() == pytest.approx(20 * math.log10(math.tan(math.pi * F0 * abs(skew))), abs=1e-6)


def test_branch_phase_that_moves_with_phi_gives_am_pm():
    # a common delay that grows with phi turns the output by the same angle
    model = transmitter(phase_a=[0.3, 0.0, 0.02], phase_b=[0.3, 0.0, 0.02])
    amam, ampm = model.sweep([60])
    assert ampm[0] == pytest.approx(math.degrees(0.02 * math.radians(60) ** 2), abs=1e-9)
    assert amam[0] == pytest.approx(0, abs=1e-9)


def test_combiner_from_netlist_reads_every_element():
    network = combiner(COMBINER, mim)
    assert set(network.inductors) == {"lha", "lhb", "lpa", "lpb", "lsa", "lsb"}
    assert network.inductors["lpa"][2] == pytest.approx(26e-9)
    assert len(network.capacitors) == 8
    assert {k for _, _, k in network.couplings} == {0.85}
    assert wire_loads(TRANSMITTER, ["pa_a", "rfout"]) == {"pa_a": pytest.approx(30e-15), "rfout": pytest.approx(40e-15)}


def test_combiner_slip_moves_the_model():
    patch = (ROOT / "tests" / "faults" / "comb_coupling_digits.patch").read_text()
    assert "Deliberate test bug" in patch.splitlines()[0]
    slipped = COMBINER.replace("kc=0.85", "kc=0.58")
    assert "+.param f0=1.4g q=10 kc=0.58" in patch
    peak = transmitter().output_mw(0.0)
    detector = {n: 0j for n in (1, 3, 5, 7, 9)}
    moved = Transmitter(loaded(slipped, TRANSMITTER, mim, detector), parameters()).output_mw(0.0)
    assert 10 * math.log10(peak / moved) > 1.5


@pytest.mark.parametrize("line", ["rpa ta ua", "xca ja ta sky130_fd_pr__cap_mim_m3_1 w=26.27", "ka lpa lsx {kc}",
                                  "qx a b c"])
def test_garbled_combiner_fails(line):
    text = COMBINER.replace(".ends", line + "\n.ends")
    with pytest.raises(ModelError):
        Transmitter(loaded(text, TRANSMITTER, mim), parameters())


@pytest.mark.parametrize("change", [{"gain_a": None}, {"vdd": "1.8V"}, {"on_resistance": float("nan")},
                                    {"phase_b": []}, {"edge": 1e-9}, {"vdd": -1.0}, {"imbalance": "2 %"},
                                    {"imbalance": 2.5}, {"skew": float("inf")}, {"skew": 1e-9}])
def test_missing_or_garbled_parameter_fails(change):
    table = parameters()
    for key, value in change.items():
        if value is None:
            del table[key]
        else:
            table[key] = value
    with pytest.raises(ModelError):
        Transmitter(combiner(COMBINER, mim), table)


def test_rayleigh_record_has_the_stated_ratio():
    level, carrier = envelope.rayleigh(2 ** 16, 8.0, seed=7)
    assert envelope.papr_db(level) == pytest.approx(8.0, abs=1e-6)
    assert level.max() == pytest.approx(1.0)
    # a Rayleigh envelope of mean power p exceeds the clip level with probability exp(-level^2 / p)
    clipped = np.mean(level >= 1.0 - 1e-12)
    assert 0.0005 < clipped < 0.01
    again, _ = envelope.rayleigh(2 ** 16, 8.0, seed=7)
    assert np.array_equal(level, again)
    assert np.ptp(carrier) > 6


def test_outphasing_angle():
    assert envelope.outphasing([1.0, 0.5, 0.0]) == pytest.approx([0.0, math.pi / 3, math.pi / 2])
    with pytest.raises(ModelError):
        envelope.outphasing([1.2])


@pytest.mark.parametrize("level_db", [-20.0, -35.0])
def test_adjacent_channel_known_answer(level_db):
    rate, count = envelope.RATE_HZ, 2 ** 16
    t = np.arange(count) / rate
    wanted = np.exp(2j * math.pi * 0.1e6 * t)
    other = 10 ** (level_db / 20) * np.exp(-2j * math.pi * 1.05e6 * t)
    assert envelope.adjacent_dbc(wanted + other) == pytest.approx(level_db, abs=0.2)


def test_on_resistance_of_a_switched_stage():
    t = np.arange(0, 20e-9, 1e-12)
    high = np.mod(t * F0, 1) < 0.5
    i = 6e-3 * np.cos(2 * math.pi * F0 * t + 0.7) + 2e-3 * np.cos(6 * math.pi * F0 * t)
    for r_n, r_p in ((9.0, 14.0), (14.0, 9.0)):
        v = np.where(high, 1.8 - r_p * i, -r_n * i)
        assert on_resistance(t, v, i, 1.8, F0) == pytest.approx((r_n, r_p), rel=1e-6)
    with pytest.raises(ModelError):
        on_resistance(t, np.full_like(t, 0.9), i, 1.8, F0)


@pytest.mark.parametrize("edge", [10e-12, 40e-12])
def test_edge_time_of_a_trapezoid(edge):
    ratio = np.sinc(3 * F0 * edge) / np.sinc(F0 * edge) / 3
    assert edge_time(ratio, F0) == pytest.approx(edge, rel=1e-6)
    with pytest.raises(ModelError):
        edge_time(0.4, F0)


def test_edge_time_of_a_square_source_within_its_tolerance():
    assert edge_time(1 / 3, F0) == 0.0
    assert edge_time(0.3341, F0) == 0.0
    for ratio in (0.3372, 0.35, 0.0, -0.1):
        with pytest.raises(ModelError, match="no trapezoid"):
            edge_time(ratio, F0)


def test_branch_points_recover_gain_and_phase():
    phi = np.radians([10, 25, 45, 65, 80])
    gain = 1 - 0.01 * phi ** 2
    theta = 0.3 + 0.05 * phi
    drive = 1.1
    for sign in (1, -1):
        sources = gain * 2 * 1.8 / math.pi * np.exp(1j * (drive + sign * phi + theta))
        found_gain, found_phase = branch_points(phi, sources, drive, sign, 1.8)
        assert found_gain == pytest.approx(gain)
        assert found_phase == pytest.approx(theta)
    assert polynomial(phi, theta) == pytest.approx([0.3, 0.05, 0.0], abs=1e-12)
    with pytest.raises(ModelError):
        polynomial(phi[:2], theta[:2])


def test_mim_sizes_of_the_combiner():
    from meas.model import mim_sizes
    assert mim_sizes(COMBINER) == [(29.0, 29.0), (29.5, 29.5), (15.5, 15.5)]


def test_driver_jitter_from_noise_and_slope(tmp_path):
    from meas.model import noise_jitter
    frequency = np.logspace(4, math.log10(2e10), 200)
    for branch in "ab":
        rows = "\n".join(f"{f:.10e} {1e-8:.10e}" for f in frequency)
        (tmp_path / f"model_noise_{branch}.dat").write_text(f"frequency noise_{branch}\n{rows}\n")
    t = np.arange(0, 20e-9, 2e-12)
    data = {"time": t, "drain_a": 0.9 + 0.5 * np.sin(2 * math.pi * F0 * t),
            "drain_b": 0.9 + 0.25 * np.sin(2 * math.pi * F0 * t)}
    found = noise_jitter(str(tmp_path), data, {1: (5e-9, 19e-9)})
    volts = 1e-8 * math.sqrt(2e10 - 1e4)
    assert found["a"][0] == pytest.approx(volts, rel=1e-3)
    assert found["a"][1] == pytest.approx(0.5 * 2 * math.pi * F0, rel=0.01)
    assert found["b"][1] == pytest.approx(0.25 * 2 * math.pi * F0, rel=0.01)


def test_analysis_time_must_be_logged():
    from meas import MeasureError
    from meas.model import analysis_seconds
    assert analysis_seconds("x\nTotal analysis time (seconds) = 2.5\nTotal analysis time (seconds) = 1\n", "a") == 3.5
    with pytest.raises(MeasureError):
        analysis_seconds("no time here", "a")


HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=1 reltol=1e-4
.temp 27
"""


def test_sample_header_switches_mismatch_on_with_its_seed():
    from meas.model import sample_header
    text = sample_header(HEADER, 17)
    assert ".param MC_MM_SWITCH=1\n" in text
    assert ".option seed=17 reltol=1e-4\n" in text
    assert text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0").replace("seed=17", "seed=1") == HEADER


@pytest.mark.parametrize("header", [HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"),
                                    HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace("seed=1 ", ""), ""])
def test_sample_header_from_an_unexpected_header_fails(header):
    from meas import MeasureError
    from meas.model import sample_header
    with pytest.raises(MeasureError):
        sample_header(header, 3)


def offset_sources(reference, imbalance, skew):
    delay = {"a": skew / 2, "b": -skew / 2}
    scale = {"a": 1 + imbalance / 2, "b": 1 - imbalance / 2}
    return {branch: reference[branch] * scale[branch] * np.exp(-2j * math.pi * F0 * delay[branch])
            for branch in "ab"}


@pytest.mark.parametrize("imbalance, skew", [(0.03, 1.5e-12), (-0.03, -1.5e-12), (0.0, 0.4e-12), (0.01, 0.0)])
def test_imbalance_of_a_sample_against_the_reference(imbalance, skew):
    from meas.model import imbalance as measure
    reference = {"a": 1.146 * np.exp(0.37j), "b": 1.139 * np.exp(-0.02j)}
    found = measure(offset_sources(reference, imbalance, skew), reference, F0)
    assert found[0] == pytest.approx(imbalance, abs=1e-12)
    assert found[1] == pytest.approx(skew, abs=1e-18)
    swapped = measure(reference, offset_sources(reference, imbalance, skew), F0)
    assert swapped[0] == pytest.approx(-imbalance, abs=1e-12)
    assert swapped[1] == pytest.approx(-skew, abs=1e-18)


@pytest.mark.parametrize("sample", [{"a": 1.0}, {"a": 1.0, "b": 0.0}, {"a": 1.0, "b": complex("nan")},
                                    {"a": "1.0j", "b": None}, None])
def test_imbalance_of_a_missing_or_garbled_source_fails(sample):
    from meas import MeasureError
    from meas.model import imbalance as measure
    with pytest.raises(MeasureError):
        measure(sample, {"a": 1.0, "b": 1.0}, F0)


def test_imbalance_measured_model_gives_its_null():
    from meas.model import imbalance as measure
    model = transmitter()
    reference = dict(zip("ab", model.sources(0.0, 1)))
    skewed = model.imbalanced(0.02, 3e-12)
    sample = dict(zip("ab", skewed.sources(0.0, 1)))
    assert measure(sample, reference, F0) == pytest.approx((0.02, 3e-12), rel=1e-9)


def test_samples_that_repeat_or_match_the_nominal_fail():
    from meas import MeasureError
    from meas.model import drawn
    assert drawn([(1e-3, -2e-12), (-4e-4, 1e-12)]) == [(1e-3, -2e-12), (-4e-4, 1e-12)]
    for offsets in ([(1e-3, -2e-12), (1e-3, -2e-12)], [(1e-3, -2e-12), (0.0, -0.0)]):
        with pytest.raises(MeasureError):
            drawn(offsets)


def test_median_and_worst_sample_by_the_highest_figure():
    from meas.model import median_and_worst
    assert median_and_worst([-50.0, -38.0, -61.0]) == (0, 1)
    assert median_and_worst([-61.0, -38.0, -50.0]) == (2, 1)
    assert median_and_worst([-38.0, -50.0, -61.0, -44.0, -55.0]) == (1, 0)
    assert median_and_worst([-55.0, -44.0, -61.0, -50.0, -38.0]) == (3, 4)


@pytest.mark.parametrize("figures", [[-50.0, -40.0], [-50.0, float("nan"), -40.0], ["x", "y", "z"],
                                     [[-50.0, -40.0, -45.0]], []])
def test_median_and_worst_of_too_few_or_garbled_figures_fails(figures):
    from meas import MeasureError
    from meas.model import median_and_worst
    with pytest.raises(MeasureError):
        median_and_worst(figures)


def test_branch_sources_add_the_on_resistance_drop():
    from meas.model import STAGE_CURRENT, branch_sources
    t = np.arange(0, 36e-9, 2e-12)
    omega = 2 * math.pi * F0
    on, wires = 11.0, {"pa_a": 30e-15, "pa_b": 50e-15}
    stage = {"a": 0.9 * np.exp(0.4j), "b": 0.8 * np.exp(-0.3j)}
    load = {"a": 4e-3 * np.exp(-0.2j), "b": 5e-3 * np.exp(0.9j)}
    data = {"time": t}
    for branch in "ab":
        data[f"v(xdut.pa_{branch})"] = 0.9 + np.real(stage[branch] * np.exp(1j * omega * t))
        data[STAGE_CURRENT.format(branch=branch)] = np.real(load[branch] * np.exp(1j * omega * t))
    found = branch_sources(data, on, wires)
    for branch in "ab":
        expected = stage[branch] + on * (load[branch] + 1j * omega * wires[f"pa_{branch}"] * stage[branch])
        assert found[branch] == pytest.approx(expected, rel=1e-4)


def test_branch_sources_of_an_unsettled_record_fail():
    from meas import Unsettled
    from meas.model import STAGE_CURRENT, branch_sources
    t = np.arange(0, 36e-9, 2e-12)
    rising = (t / t[-1]) * np.cos(2 * math.pi * F0 * t)
    data = {"time": t, "v(xdut.pa_a)": rising, "v(xdut.pa_b)": np.cos(2 * math.pi * F0 * t),
            STAGE_CURRENT.format(branch="a"): 0 * t, STAGE_CURRENT.format(branch="b"): 0 * t}
    with pytest.raises(Unsettled):
        branch_sources(data, 10.0, {"pa_a": 0.0, "pa_b": 0.0})


def test_power_errors_pick_the_signed_worst():
    from meas.model import power_errors
    transistor = {0: 10.0, 35: 8.0, 70: 4.0}
    errors, worst = power_errors({0: 10.5, 35: 8.0, 70: 3.6}, transistor)
    assert errors == pytest.approx({0: 5.0, 35: 0.0, 70: -10.0})
    assert worst == pytest.approx(-10.0)
    _, worst = power_errors({0: 9.5, 35: 8.0, 70: 4.4}, transistor)
    assert worst == pytest.approx(10.0)
    _, worst = power_errors({0: 11.0, 35: 8.0, 70: 3.8}, transistor)
    assert worst == pytest.approx(10.0)


@pytest.mark.parametrize("model_mw, transistor_mw", [({0: 10.0}, {0: 10.0, 35: 8.0}), ({}, {}),
                                                     ({0: "x"}, {0: 10.0}), ({0: 10.0}, {0: 0.0}),
                                                     ({0: float("nan")}, {0: 10.0})])
def test_power_errors_of_missing_or_garbled_powers_fail(model_mw, transistor_mw):
    from meas import MeasureError
    from meas.model import power_errors
    with pytest.raises(MeasureError):
        power_errors(model_mw, transistor_mw)
