import pytest

from meas import MeasureError
from meas.stab import normal_mode, own_bias

LOG = """bias_rail = 1.800000e+00
bias_gate_a = 8.657e-01
bias_drain_a = 8.657e-01
bias_gate_b = 8.657e-01
bias_drain_b = 8.657e-01
mode_en_a = {a}
mode_en_b = {b}
"""


def test_normal_mode_passes_with_both_enables_high():
    normal_mode(own_bias(LOG.format(a=1.8, b=1.79)))


@pytest.mark.parametrize("a, b", [(0.0, 1.8), (1.8, 0.0), (0.0, 0.0), (1.5, 1.8)])
def test_operating_point_outside_normal_mode_fails(a, b):
    with pytest.raises(MeasureError, match="not normal mode"):
        normal_mode(own_bias(LOG.format(a=a, b=b)))


def test_missing_enable_fails():
    text = LOG.format(a=1.8, b=1.8).replace("mode_en_b = 1.8\n", "")
    with pytest.raises(MeasureError, match="mode_en_b"):
        own_bias(text)


SCHEMATIC = """.subckt outphase_drv in out en pd vdd_drv vss
XR1 g f vss sky130_fd_pr__res_high_po W=0.35 L=21 mult=1
XM1 d g vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 L=0.15 W=8
.ends
.subckt outphase_core ina inb en_a en_b pd pa_a pa_b vdd_pa vdd_drv vss
xdrva ina ga en_a pd vdd_drv vss outphase_drv
xdrvb inb gb en_b pd vdd_drv vss outphase_drv
.ends
"""

EXTRACTED = """.subckt outphase_core ina inb en_a en_b pd pa_a pa_b vdd_pa vdd_drv vss
X93 xdrvb_g xdrvb_f vss sky130_fd_pr__res_high_po_0p35 l=21
X143 xdrva_g xdrva_f vss sky130_fd_pr__res_high_po_0p35 l=21
X7 xdrva_d xdrva_g vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
.ends
"""


def test_feedback_resistor_of_the_driver_schematic():
    from meas.netlist import subcircuits
    from meas.stab import feedback
    found = feedback(subcircuits(SCHEMATIC), "xdut.xrf.xcore", "b")
    assert found == {"gate": "xdut.xrf.xcore.xdrvb.g", "drain": "xdut.xrf.xcore.xdrvb.d",
                     "feed": "xdut.xrf.xcore.xdrvb.f",
                     "body": "r.xdut.xrf.xcore.xdrvb.xr1.rbody", "length": "21", "width": "0.35"}


def test_feedback_resistor_of_the_extracted_core():
    from meas.netlist import subcircuits
    from meas.stab import feedback
    found = feedback(subcircuits(EXTRACTED), "xdut.xrf.xcore", "a")
    assert found == {"gate": "xdut.xrf.xcore.xdrva_g", "drain": "xdut.xrf.xcore.xdrva_d",
                     "feed": "xdut.xrf.xcore.xdrva_f",
                     "body": "r.xdut.xrf.xcore.x143.x0.rbody", "length": "21", "width": "0.35"}


@pytest.mark.parametrize("text", [EXTRACTED.replace("X143 xdrva_g", "X143 xdrva_x"),
                                  EXTRACTED.replace("X7 xdrva_d xdrva_g vss vss sky130_fd_pr__nfet_01v8",
                                                    "X7 xdrva_f xdrva_g vss sky130_fd_pr__res_high_po_0p35")])
def test_feedback_resistor_must_be_one(text):
    from meas.netlist import subcircuits
    from meas.stab import feedback
    with pytest.raises(MeasureError, match="feedback resistors"):
        feedback(subcircuits(text), "xdut.xrf.xcore", "a")
