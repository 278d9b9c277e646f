import numpy as np
import pytest

from meas import MeasureError, dr
from meas.tone import F0

OMEGA = 2 * np.pi * F0


def write_record(folder, opposed=0.007, current_a=2e-3, current_b=3e-3, supply=(5e-3, 1e-3)):
    t = np.arange(0, 100e-9 + 1e-12, 2e-12)
    first = t < 45.5e-9
    seg = np.where(t < 1e-9, 0.0, np.where(first, 1.0, np.where(t < 46e-9, 0.0, 2.0)))
    columns = {
        "v(seg)": seg,
        "v(phi)": np.where(first, 0.0, 90.0),
        "v(rfout)": np.where(first, 0.7, opposed) * np.cos(OMEGA * t),
        "l.xdut.xcomb.lpa#branch": np.where(first, 10e-3, current_a) * np.sin(OMEGA * t),
        "l.xdut.xcomb.lpb#branch": np.where(first, 10e-3, current_b) * np.cos(OMEGA * t + 1),
        "v(vdd_pa)": np.full_like(t, 1.8),
        "i(vpa)": -np.where(first, supply[0], supply[1]),
    }
    lines = ["time " + " ".join(columns)]
    data = np.column_stack([t, *columns.values()])
    lines += [" ".join(f"{value:.10g}" for value in row) for row in data]
    (folder / "dr.dat").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 12.5\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_range_power_and_currents(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_record(tmp_path)
    with pytest.raises(SystemExit) as done:
        from meas.report import run
        run(dr.main)
    assert done.value.code == 0
    found = figures(capsys)
    assert found["range_db"] == pytest.approx(40.0, abs=0.01)
    assert found["pa_0_mw"] == pytest.approx(9.0, rel=1e-3)
    assert found["pa_90_mw"] == pytest.approx(1.8, rel=1e-3)
    assert found["pa_ratio_pct"] == pytest.approx(20.0, rel=1e-3)
    assert found["current_a_pct"] == pytest.approx(20.0, rel=1e-3)
    assert found["current_b_pct"] == pytest.approx(30.0, rel=1e-3)


def test_missing_primary_current_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_record(tmp_path)
    text = (tmp_path / "dr.dat").read_text().replace("l.xdut.xcomb.lpb#branch", "l.xdut.xcomb.lpc#branch", 1)
    (tmp_path / "dr.dat").write_text(text)
    with pytest.raises(MeasureError, match="no column l.xdut.xcomb.lpb#branch"):
        dr.main()
