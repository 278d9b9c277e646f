import numpy as np
import pytest

from conftest import flat_record
from meas import MeasureError, pout
from meas.comb import COLUMNS
from meas.power import current_figures
from meas.tone import F0

T = 1 / F0


def test_known_mean_rms_and_peak():
    # 3 mA and a 4 mA tone at 1.4 GHz: mean 3, rms sqrt(9 + 8), peak 7 mA at a quarter period
    t = np.arange(0, 20e-9, 1e-12)
    current = 3e-3 + 4e-3 * np.sin(2 * np.pi * F0 * t)
    mean, rms, peak = current_figures(t, current, 2e-9, 2e-9 + 16 * T)
    assert mean == pytest.approx(3e-3, rel=1e-4)
    assert rms == pytest.approx(np.sqrt(17) * 1e-3, rel=1e-4)
    assert peak == pytest.approx(7e-3, rel=1e-4)


def test_negative_pulse_sets_the_peak():
    # 1 mA with one 20 mA pulse against it: the peak is its magnitude, the mean falls by its charge
    t = np.arange(0, 10e-9, 1e-12)
    current = np.where((t > 5e-9) & (t < 5.1e-9), -20e-3, 1e-3)
    mean, rms, peak = current_figures(t, current, 1e-9, 9e-9)
    assert peak == pytest.approx(20e-3)
    assert mean == pytest.approx(1e-3 - 21e-3 * 0.1 / 8, rel=2e-2)
    assert rms == pytest.approx(np.sqrt((1e-6 * 7.9 + 4e-4 * 0.1) / 8), rel=2e-2)


def test_garbled_or_short_current_fails():
    t = np.arange(0, 10e-9, 1e-12)
    current = np.ones_like(t)
    current[100] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        current_figures(t, current, 1e-9, 9e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        current_figures(t, np.ones(t.size - 1), 1e-9, 9e-9)
    with pytest.raises(MeasureError, match="leaves the record"):
        current_figures(t, np.ones_like(t), 1e-9, 11e-9)


def test_vss_by_kirchhoff():
    # 10 mA from vdd_pa and 4 mA from vdd_drv in, 1 mA through each drive resistor of which
    # 0.25 mA charges the input's wire, and 2 mA out through each stage output and 0.5 mA into its wire:
    # 14 + 2 * 0.75 - 2 * 2.5 = 10.5 mA
    ones = np.ones(4)
    data = {"i(vpa)": -10e-3 * ones, "i(vdrv)": -4e-3 * ones}
    for branch in ("a", "b"):
        data[f"@rs{branch}[i]"] = 1e-3 * ones
        data[f"@c.xdut.cw_in{branch}[i]"] = 0.25e-3 * ones
        data[f"l.xdut.xcomb.lh{branch}#branch"] = 2e-3 * ones
        data[f"@c.xdut.cw_pa_{branch}[i]"] = 0.5e-3 * ones
    assert pout.core_vss_current(data) == pytest.approx(10.5e-3 * ones)


def test_record_without_pin_currents_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    flat_record(tmp_path / "pout.dat", ["v(seg)", *COLUMNS, *pout.SUPPLIES])
    with pytest.raises(MeasureError, match="no column l.xdut.xcomb.lha#branch"):
        pout.main()


def test_garbled_pin_current_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    columns = ["time", "v(seg)", *COLUMNS, *pout.SUPPLIES, *pout.PINS]
    rows = [" ".join(["1e-12"] * len(columns)), " ".join(["2e-12"] + ["0.5"] * (len(columns) - 2) + ["1.0e-3x"])]
    (tmp_path / "pout.dat").write_text(" ".join(columns) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="'1.0e-3x' is not a number"):
        pout.main()
