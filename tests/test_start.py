import math

import numpy as np
import pytest

from conftest import flat_record
from meas import MeasureError, Unsettled
from meas import start
from meas.det import K_MW_PER_V
from meas.start import DRIVERS, VB_DET, VB_DET_DESIGN, normal_reading, wake_bias, swap_settle
from meas.tone import F0

OMEGA = 2 * np.pi * F0
VDD = 1.8


def powered_record(levels=None, stop=40e-9):
    """Supplies up, drivers swinging about their bias and vb_det steady, at the levels given."""
    t = np.arange(0, stop, 2e-12)
    levels = {**{node: VDD / 2 for pair in DRIVERS.values() for node in pair}, VB_DET: VB_DET_DESIGN, **(levels or {})}
    data = {"time": t, "v(vdd_a)": np.full_like(t, VDD)}
    for node, level in levels.items():
        swing = 0.0 if node == VB_DET else 0.25
        data[node] = level + swing * np.cos(OMEGA * t)
    return data


def test_healthy_bias_passes():
    vdd, found = wake_bias(powered_record(), 0.0, 30e-9)
    assert vdd == pytest.approx(VDD)
    assert found[VB_DET] == pytest.approx(VB_DET_DESIGN, abs=1e-9)
    assert found[DRIVERS["a"][0]] == pytest.approx(VDD / 2, abs=1e-3)


def test_dead_bias_fails():
    with pytest.raises(MeasureError, match="vb_det is at 0.000 V"):
        wake_bias(powered_record({VB_DET: 0.0}), 0.0, 30e-9)


@pytest.mark.parametrize("node", [pair[index] for pair in DRIVERS.values() for index in (0, 1)])
@pytest.mark.parametrize("level", [0.79, 1.01])
def test_driver_off_its_bias_fails(node, level):
    with pytest.raises(MeasureError, match="not within 10 % of vdd/2"):
        wake_bias(powered_record({node: level}), 0.0, 30e-9)


@pytest.mark.parametrize("level", [0.82, 0.98])
def test_driver_within_its_band_passes(level):
    wake_bias(powered_record({DRIVERS["b"][1]: level}), 0.0, 30e-9)


@pytest.mark.parametrize("factor, passes", [(0.89, False), (0.91, True), (1.09, True), (1.11, False)])
def test_vb_det_band(factor, passes):
    data = powered_record({VB_DET: factor * VB_DET_DESIGN})
    if passes:
        wake_bias(data, 0.0, 30e-9)
    else:
        with pytest.raises(MeasureError, match="vb_det"):
            wake_bias(data, 0.0, 30e-9)


def reading_record(reading_db, amplitude=0.7, zero=0.5):
    """Both off until 40 ns, then normal mode with the test pin `reading_db` off the output power."""
    t = np.arange(0, 80e-9, 2e-12)
    milliwatts = 1e3 * amplitude ** 2 / 100
    dv = milliwatts / K_MW_PER_V * 10 ** (reading_db / 10)
    on = t >= 40e-9
    return {"time": t,
            "v(rfout)": np.where(on, amplitude, 0.0) * np.cos(OMEGA * t),
            "v(test)": zero + np.where(on, dv, 0.0)}, dv


@pytest.mark.parametrize("reading_db", [-1.9, 0.0, 1.9])
def test_reading_within_two_db_passes(reading_db):
    data, dv = reading_record(reading_db)
    found, error = normal_reading(data, 39.9e-9, 80e-9)
    assert found == pytest.approx(dv, rel=1e-6)
    assert error == pytest.approx(reading_db, abs=2e-3)


@pytest.mark.parametrize("reading_db", [-2.1, 2.1])
def test_reading_off_by_more_fails(reading_db):
    data, _ = reading_record(reading_db)
    with pytest.raises(MeasureError, match="more than 2.0 dB"):
        normal_reading(data, 39.9e-9, 80e-9)


def test_dead_detector_fails():
    data, _ = reading_record(0.0)
    data["v(test)"] = np.full_like(data["time"], 0.5)
    with pytest.raises(MeasureError, match="no rise over both off"):
        normal_reading(data, 39.9e-9, 80e-9)


def swap_record(tau_on, tau_off, start=10e-9, stop=110e-9):
    t = np.arange(0, stop, 2e-12)
    after = np.maximum(t - start, 0)
    on = np.where(t < start, 0.0, 1 - np.exp(-after / tau_on))
    off = np.where(t < start, 1.0, 0.03 + 0.97 * np.exp(-after / tau_off))
    return t, [off * np.cos(OMEGA * t), on * np.cos(OMEGA * t)]


def band_time(tau, step):
    return tau * math.log(step / (10 ** (0.1 / 20) - 1))


@pytest.mark.parametrize("tau_on, tau_off", [(4e-9, 8e-9), (8e-9, 4e-9)])
def test_swap_times_each_branch(tau_on, tau_off):
    t, stages = swap_record(tau_on, tau_off)
    off_time, on_time = swap_settle(t, stages, 10e-9, t[-1])
    assert on_time == pytest.approx(band_time(tau_on, 1.0), abs=2 / F0)
    assert off_time == pytest.approx(band_time(tau_off, 0.97), abs=2 / F0)


def test_swap_unsettled_fails():
    t, stages = swap_record(4e-9, 40e-9, stop=60e-9)
    with pytest.raises(Unsettled):
        swap_settle(t, stages, 10e-9, t[-1])


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError, match="cannot read"):
        start.main()


def test_record_without_vb_det_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    flat_record(tmp_path / "start.dat", ["v(seg)", *[column for column in start.COLUMNS if column != VB_DET]])
    with pytest.raises(MeasureError, match="no column v\\(xdut.xrf.vb_det\\)"):
        start.main()


def sleeping_record(stage_levels, stop=20.002e-9):
    t = np.arange(0, stop, 2e-12)
    data = {"time": t, "v(vdd_a)": np.full_like(t, VDD)}
    for stage, level in zip(start.STAGES, stage_levels):
        data[stage] = level + 0.01 * np.cos(OMEGA * t)
    return data


def test_stages_held_at_vss_in_sleep_pass():
    levels = start.sleep_held(sleeping_record([0.002, 0.0]), 20e-9)
    assert levels == pytest.approx([0.002, 0.0], abs=1e-4)


@pytest.mark.parametrize("levels", [[0.9, 0.0], [0.0, 0.19], [0.0, -0.19]])
def test_stage_off_vss_in_sleep_fails(levels):
    with pytest.raises(MeasureError, match="not held at vss"):
        start.sleep_held(sleeping_record(levels), 20e-9)


def test_node_settle_times_each_node():
    t = np.arange(0, 60.002e-9, 2e-12)
    fast = 0.9 * (1 - np.exp(-t / 2e-9)) + 0.2 * np.cos(OMEGA * t)
    slow = 0.9 * (1 - np.exp(-t / 8e-9)) + 0.2 * np.cos(OMEGA * t)
    times = start.node_settle({"time": t, "fast": fast, "slow": slow}, ["fast", "slow"], 0.0, 60e-9, VDD)
    # within 2 % of 1.8 V of 0.9 V: exp(-t / tau) = 0.04, so t = 3.2 tau, to a period
    assert times["fast"] == pytest.approx(3.2 * 2e-9, abs=1 / F0)
    assert times["slow"] == pytest.approx(3.2 * 8e-9, abs=1 / F0)


def wake_record(tau, zero=0.9, stop=300.002e-9):
    """The test pin charging from vss to its both-off zero with time constant `tau` from t = 0."""
    t = np.arange(0, stop, 2e-12)
    return {"time": t, "v(test)": zero * (1 - np.exp(-t / tau)) + 1e-4 * np.cos(OMEGA * t)}


@pytest.mark.parametrize("tau", [10e-9, 25e-9])
def test_pin_ready_times_the_zero(tau):
    # within 1 % of a 40 mV reading of 0.9 V: exp(-t / tau) = 0.4e-3 / 0.9, to a period
    ready = start.pin_ready(wake_record(tau), 0.0, 300e-9, 0.04)
    assert ready == pytest.approx(tau * math.log(0.9 / 0.4e-3), abs=1 / F0)


def test_pin_ready_unsettled_fails():
    with pytest.raises(Unsettled):
        start.pin_ready(wake_record(60e-9), 0.0, 300e-9, 0.04)
