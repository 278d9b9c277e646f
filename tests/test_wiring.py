import os
import sys

import numpy as np
import pytest

from meas import MeasureError
from meas.tone import F0
from meas.wiring import duty, lag, table

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import wiring  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "wiring_rc.spice")


def lines():
    with open(CASE) as handle:
        return wiring.read(handle.read())


def square(t, high, delay=0.0):
    return np.where(np.mod(t - delay, 1 / F0) < high / F0, 1.8, 0.0)


def test_duty_of_a_square():
    t = np.arange(0, 20e-9, 1e-12)
    assert duty(t, square(t, 0.4), 0.9, 2e-9, 2e-9 + 10 / F0) == pytest.approx(40.0, abs=0.05)


def test_lag_of_each_edge():
    t = np.arange(0, 20e-9, 1e-12)
    reference = square(t, 0.5)
    late = np.where(np.mod(t, 1 / F0) < 0.5 / F0 + 20e-12, 1.8, 0.0) * (np.mod(t, 1 / F0) >= 5e-12)
    assert lag(t, late, reference, 0.9, True, 2e-9, 18e-9) == pytest.approx(5e-12, abs=1.5e-12)
    assert lag(t, late, reference, 0.9, False, 2e-9, 18e-9) == pytest.approx(20e-12, abs=1.5e-12)


def test_duty_needs_its_window_in_the_record():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasureError, match="leaves the record"):
        duty(t, square(t, 0.5), 0.9, 2e-9, 8e-9)


def test_probe_points_by_path_resistance():
    points = wiring.probe_points(lines(), "a")
    assert points["taper"] == ("ga__a_1t0", 0.0)
    assert points["pfet_near"] == ("ga__a_1t1", pytest.approx(110.0))
    assert points["pfet_far"] == ("ga__a_1t2", pytest.approx(315.0))
    assert points["nfet_near"] == points["nfet_far"] == ("ga__a_1t3", pytest.approx(60.0))
    assert points["taper_gate"][0] == "xdrva_y__a_2t0"


def test_short_joins_one_net_only():
    shorted = wiring.short(lines(), ["ga"])
    assert not [line for line in shorted if line.startswith("R") and "ga__" in line]
    assert "X1 pa_a ga vdd_pa vdd_pa sky130_fd_pr__pfet_01v8 w=7 l=0.15" in shorted
    assert "Cw0 ga vss 1e-15" in shorted
    assert not [line for line in shorted if line.startswith("Cw1")]
    assert "Cw2 pa_a__a_3t0 ga 3e-16" in shorted
    assert "Rw7 gb__a_4t0 gb__a_4t1 20" in shorted


def test_probes_hang_on_shorts_inside_the_subcircuit(tmp_path):
    target = tmp_path / "probed.spice"
    wiring.copy(CASE, str(target), "stage_gates")
    text = target.read_text().splitlines()
    assert "Rprobe_a_pfet_far ga probe_a_pfet_far 0.001" in text
    assert "Rprobe_b_taper gb probe_b_taper 0.001" in text
    assert text[-1].startswith(".ends")


def test_table_sets_each_variant_against_the_capacitance_only_one(tmp_path):
    for variant, err in (("conly", 0.6), ("rc", 0.85)):
        folder = tmp_path / variant / "run" / "spec" / "wiring" / "ss_cold_low"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"err_db = {err}\npm_deg = 2.5\nb_taper_duty_0_pct = 50.4\n")
    lines = table(str(tmp_path), ["conly", "rc"]).splitlines()
    assert lines[2].split()[:3] == ["rc", "0.850", "0.250"]
    assert "rc" in lines[-12] and "50.4" in lines[-12]


def test_table_needs_every_run(tmp_path):
    with pytest.raises(MeasureError, match="0 post.log"):
        table(str(tmp_path), ["rc"])
