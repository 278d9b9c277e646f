import os

import numpy as np
import pytest

from meas import MeasureError, record

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_reads_named_columns():
    data = record.read(case("short.dat"), ["v(rfout)", "I(VPA)"])
    assert sorted(data) == ["I(VPA)", "time", "v(rfout)"]
    assert np.allclose(data["time"], 2e-12 * np.arange(5), rtol=0, atol=1e-20)
    assert np.allclose(data["v(rfout)"], 0.1 * np.arange(5))
    assert np.allclose(data["I(VPA)"], -0.002 * np.arange(5))


def test_reads_ngspice_output():
    data = record.read(case("rc_tone.dat"), ["v(a)", "v(b)", "i(v1)"])
    assert data["time"].size == 401
    assert data["time"][-1] == pytest.approx(8e-9)


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "cannot read"),
    ("nonnumber.dat", "not a number"),
    ("ragged.dat", "2 values, 3 expected"),
    ("nan.dat", "is nan"),
    ("nonuniform.dat", "not uniform"),
    ("backwards.dat", "does not increase"),
    ("onerow.dat", "at least 2"),
    ("repeated.dat", "repeated column"),
    ("notime.dat", "not time")])
def test_bad_record_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        record.read(case(name), ["v(rfout)"])


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column v.out"):
        record.read(case("short.dat"), ["v(out)"])


def write(path, times):
    with open(path, "w") as handle:
        handle.write(" time            v(out)\n")
        for k, time in enumerate(times):
            handle.write(f" {time:.8e}  {np.sin(k / 10):.8e} \n")


STEP = 1 / (1.4e9 * 360)


def test_long_record_at_printed_precision(tmp_path):
    times = 2e-6 + STEP * np.arange(2000)
    write(tmp_path / "long.dat", times)
    data = record.read(tmp_path / "long.dat", ["v(out)"])
    assert np.max(np.abs(data["time"] - times)) < 1e-4 * STEP


def test_long_record_still_checked(tmp_path):
    times = 2e-6 + STEP * np.arange(2000)
    times[1000] += 0.05 * STEP
    write(tmp_path / "long.dat", times)
    with pytest.raises(MeasureError, match="not uniform"):
        record.read(tmp_path / "long.dat", ["v(out)"])


@pytest.mark.xfail(strict=True, reason="8 printed decimals hide a step error under 0.6 % at 2 us")
def test_small_step_error_past_1us_fails(tmp_path):
    times = 2e-6 + STEP * np.arange(2000)
    times[1000] += 0.002 * STEP
    write(tmp_path / "long.dat", times)
    with pytest.raises(MeasureError, match="not uniform"):
        record.read(tmp_path / "long.dat", ["v(out)"])


def test_slow_drift_of_step_fails(tmp_path):
    steps = 2e-12 * (1 + 0.0009 * np.linspace(-1, 1, 1999))
    write(tmp_path / "drift.dat", np.concatenate(([0.0], np.cumsum(steps))))
    with pytest.raises(MeasureError, match="not uniform"):
        record.read(tmp_path / "drift.dat", ["v(out)"])


def test_locate(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    assert record.locate("pout.dat") == "/runs/tt/pout.dat"
    assert record.locate("pout.dat", "/other") == "/other/pout.dat"
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasureError):
        record.locate("pout.dat")
