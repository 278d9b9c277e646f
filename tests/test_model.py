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
    assert len(network.capacitors) == 6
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
    assert mim_sizes(COMBINER) == [(26.27, 26.27), (27.2, 27.2)]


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

