import pytest

from meas import MeasureError
from meas.cpu import cpu_times, table


def write(folder, path, text):
    target = folder.joinpath(*path.split("/"))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def test_runs_faults_and_samples_are_summed_apart(tmp_path):
    write(tmp_path, "spec/pout/tt/post.log", "peak_dbm = 6.9\ncpu_s = 9.4\n")
    write(tmp_path, "spec/pout/ss_hot/post.log", "cpu_s = 12.6\n")
    write(tmp_path, "spec/pout/ss_cold_low/post.log", "cpu_s = 3\n")
    write(tmp_path, "spec/stab/tt/command.log", "pm_deg = 78\ncpu_s = 1\n")
    write(tmp_path, "spec/dr/tt_1/post.log", "cpu_s = 20\n")
    write(tmp_path, "spec/dr/tt_2/post.log", "cpu_s = 30\n")
    write(tmp_path, "faults/rf_enable_b_vss/run/spec/pout/tt/post.log", "cpu_s = 7\n")
    times, silent = cpu_times(str(tmp_path))
    assert silent == []
    assert times[("pout", "tt", "")] == 9.4
    assert times[("pout", "tt", "rf_enable_b_vss")] == 7
    text = table(times)
    assert "| pout | 9 | 13 |  |  | 3 |  | 7 | 32 |" in text
    assert "| dr |  |  |  |  |  | 50 |  | 50 |" in text
    assert "Sum of cpu_s over 7 runs: 83 s. Longest run: dr at tt_2, 30 s." in text


def test_a_run_without_cpu_time_is_listed_apart(tmp_path):
    write(tmp_path, "spec/pout/tt/post.log", "peak_dbm = 6.9\ncpu_s = 4\n")
    write(tmp_path, "spec/pout/ss_hot/post.log", "pout: segment 1 is missing\n")
    times, silent = cpu_times(str(tmp_path))
    assert list(times) == [("pout", "tt", "")]
    assert silent == [str(tmp_path / "spec" / "pout" / "ss_hot" / "post.log")]
    assert "Not counted, because their logs give no cpu_s: " + silent[0] in table(times, silent)


def test_a_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        cpu_times(str(tmp_path / "none"))
    with pytest.raises(MeasureError, match="no testbench run"):
        cpu_times(str(tmp_path))
