import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("plot_datasheet", os.path.join(ROOT, "doc", "plot_datasheet.py"))
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)


def test_kit_limits():
    # the technology LEF of sky130_fd_sc_hd, at a junction of 90 C
    limits = plot_datasheet.current_limits()
    assert limits["met2"] == (2.8, 6.1)
    assert limits["met3"] == (6.8, 14.9)


def test_missing_technology_lef_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        plot_datasheet.current_limits(str(tmp_path / "none.tlef"))


def test_pins_and_table(tmp_path):
    path = tmp_path / "core.pins"
    path.write_text("vdd_drv m3 6.000\nvdd_pa m3 10.000\nvdd_pa m3 10.000\nvss m2 20.000\npa_a m3 2.000\n")
    pins = plot_datasheet.drawn_pins(str(path))
    assert pins["vdd_pa"] == ("m3", [10.0, 10.0])
    found = {"pout": {}}
    for pin, currents in {"vdd_pa": (6.8, 14.9, 40), "vdd_drv": (6.8, 8.94, 50), "vss": (14, 30.5, 60)}.items():
        for kind, current in zip(("avg", "rms", "peak"), currents):
            found["pout"][f"i{pin}_{kind}_ma"] = {"ff_cold": current}
    table = plot_datasheet.supply_currents(found, "a run", pins, {"met2": (2.8, 6.1), "met3": (6.8, 14.9)})
    assert "| vdd_pa | met3 | 20.0 (2 pins of 10.0) | 6.8 | 14.9 | 40 | 136 | 298 | 5 % | 5 % |" in table
    assert "| vdd_drv | met3 | 6.0 | 6.8 | 8.94 | 50 | 40.8 | 89.4 | 17 % | 10 % |" in table
    assert "| vss | met2 | 20.0 | 14 | 30.5 | 60 | 56 | 122 | 25 % | 25 % |" in table


@pytest.mark.parametrize("text", ["vss m2\n", "vss m2 wide\n", "vss via 3.0\n", "vss m2 0\n"])
def test_garbled_pins_fail(tmp_path, text):
    path = tmp_path / "core.pins"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plot_datasheet.drawn_pins(str(path))


def test_missing_pin_or_figure_fails(tmp_path):
    pins = {"vdd_pa": ("m3", [10.0]), "vdd_drv": ("m3", [6.0])}
    with pytest.raises(SystemExit, match="no pin vss"):
        plot_datasheet.supply_currents({"pout": {}}, "a run", pins, {"met3": (6.8, 14.9)})
    with pytest.raises(SystemExit, match="no pout.ivdd_pa_avg_ma at ff_cold"):
        plot_datasheet.supply_currents({"pout": {}}, "a run", {**pins, "vss": ("m2", [20.0])},
                                       {"met2": (2.8, 6.1), "met3": (6.8, 14.9)})
