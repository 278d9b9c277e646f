import os

import pytest

from meas import MeasureError
from meas.devices import extracted, flat_schematic, global_parameters, kit_sigma, paired

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def case(name):
    return open(os.path.join(CASES, name), encoding="utf-8").read()


def area_errors(schematic_text, layout_text):
    """Devices whose extracted l·w·mult, summed over their merged lines, differs from the schematic's."""
    errors = []
    for device, found in paired(flat_schematic(schematic_text), extracted(layout_text)):
        total = sum(piece.area for piece in found)
        if abs(total / device.area - 1) > 1e-3:
            errors.append((device.name, device.area, total))
    return errors


def test_merged_fingers_keep_the_schematic_area():
    assert area_errors(case("core_schematic.spice"), case("core_merged.spice")) == []


def test_merged_fingers_without_mult_are_caught():
    errors = area_errors(case("core_schematic.spice"), case("core_merged_no_mult.spice"))
    assert errors == [("xpaa.xm1", pytest.approx(42.0), pytest.approx(1.05))]


def test_unmatched_devices_fail():
    layout = case("core_merged.spice").replace("X5 ga xdrva_d", "X5 ga xdrva_g")
    with pytest.raises(MeasureError, match="no extracted device matches xdrva.xm2"):
        paired(flat_schematic(case("core_schematic.spice")), extracted(layout))
    with pytest.raises(MeasureError, match="no device"):
        extracted(".subckt outphase_core a b\n.ends\n")
    with pytest.raises(MeasureError, match="not a number"):
        extracted(case("core_merged.spice").replace("l=21", "l=x21"))[3].area


def test_kit_sigma_scales_with_area():
    coefficients = global_parameters(PDK_ROOT)
    small, large = extracted(case("core_merged.spice"))[4], extracted(case("core_merged.spice"))[0]
    assert kit_sigma(small, coefficients) == pytest.approx(5.856e-3 / (0.15 * 8) ** 0.5, rel=1e-3)
    assert kit_sigma(large, coefficients) == pytest.approx(5.856e-3 / 42 ** 0.5, rel=1e-3)
    with pytest.raises(MeasureError, match="cannot read"):
        global_parameters("/nonexistent")


@pytest.mark.parametrize("model, coefficient", [("sky130_fd_pr__pfet_01v8_lvt", 1.089e-2),
                                                ("sky130_fd_pr__nfet_01v8_lvt", 5.456e-3)])
def test_kit_sigma_of_the_low_threshold_switch(model, coefficient):
    coefficients = global_parameters(PDK_ROOT)
    switch = extracted(f".subckt outphase_core a b c d\nX0 a b c d {model} w=7 l=0.35 M=1 mult=1\n.ends\n")[0]
    assert kit_sigma(switch, coefficients) == pytest.approx(coefficient / (7 * 0.35) ** 0.5, rel=1e-3)


def test_built_core_extraction_keeps_every_device_area():
    # reads the build: make all runs before the tests
    schematic = os.path.join(ROOT, "build", "netlist", "outphase_core.spice")
    layout = os.path.join(ROOT, "build", "pex", "outphase_core.spice")
    for path in (schematic, layout):
        assert os.path.isfile(path), f"{path} is missing: run make first"
    text = open(layout, encoding="utf-8").read()
    assert any(" mult=" in line for line in text.splitlines() if line.startswith("X"))
    assert area_errors(open(schematic, encoding="utf-8").read(), text) == []
