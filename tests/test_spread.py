import os

import pytest

from meas import MeasureError
from meas.devices import extracted, flat_schematic, paired
from meas.spread import THRESHOLD_STEP_V, VALUE_STEP, flat_core, stepped, table_rows

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return open(os.path.join(CASES, name), encoding="utf-8").read()


def pieces(name):
    layout = case("core_merged.spice")
    for device, found in paired(flat_schematic(case("core_schematic.spice")), extracted(layout)):
        if device.name == name:
            return layout, device, found
    raise AssertionError(name)


def test_nfet_step_lowers_its_gate_by_the_step():
    layout, device, found = pieces("xdrva.xm2")
    text = stepped(layout, device, found)
    assert "X5 ga step_gate vss vss sky130_fd_pr__nfet_01v8" in text
    assert f"vstep step_gate xdrva_d {-THRESHOLD_STEP_V}" in text
    assert text.count("step_gate") == 2


def test_pfet_step_raises_its_gate_by_the_step():
    layout, device, found = pieces("xpaa.xm1")
    text = stepped(layout, device, found)
    assert "X0 pa_a step_gate vdd_pa vdd_pa" in text
    assert f"vstep step_gate ga {THRESHOLD_STEP_V}" in text


def test_passive_steps_scale_the_value():
    layout, device, found = pieces("xdrva.xr1")
    assert f"l={21 * (1 + VALUE_STEP):.6g}" in stepped(layout, device, found)
    layout, device, found = pieces("xdrva.xc1")
    text = stepped(layout, device, found)
    assert f"l=9.85 w={9.85 * (1 + VALUE_STEP):.6g}" in text
    assert "vstep" not in text


def test_step_of_a_missing_line_fails():
    layout, device, found = pieces("xdrva.xm2")
    with pytest.raises(MeasureError, match="found 0 of the 1"):
        stepped(layout.replace("X5 ", "X9 "), device, found)


def test_flat_core_matches_the_schematic_devices():
    text = flat_core(case("core_schematic.spice"))
    devices = extracted(text)
    assert len(devices) == 6
    assert "xdrva_xm2 ga xdrva_d vss vss sky130_fd_pr__nfet_01v8" in text
    assert len(paired(flat_schematic(case("core_schematic.spice")), devices)) == 6


def test_table_scales_each_shift_by_the_kit_sigma():
    layout, device, found = pieces("xdrva.xm2")
    coefficients = {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 3.356e-3}
    nominal = (-0.5, 10.0, 0.0)
    # 1 deg of stage phase later is 1.984 ps at 1.4 GHz
    rows = table_rows([(device, found)], {"xdrva.xm2": (-0.4, 9.0, 0.0)}, nominal, coefficients)
    row = rows[0]
    assert row["shift_ps"] == pytest.approx(-1e12 / 360 / 1.4e9)
    assert row["am_db"] == pytest.approx(0.1)
    assert row["sigma_ps"] == pytest.approx(row["shift_ps"] * row["sigma"] / THRESHOLD_STEP_V)
    assert row["sigma_db"] == pytest.approx(0.1 * row["sigma"] / THRESHOLD_STEP_V)
    assert 0.005 < row["sigma"] < 0.012
