import json

import pytest

from meas import MeasureError
from meas.table import render


def run_folder(tmp_path, logs):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    (tmp_path / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| peak | at least 4 |\n")
    for place, text in logs.items():
        folder = tmp_path / "spec" / place
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return tmp_path


def test_corners_in_order_and_samples_as_range(tmp_path):
    folder = run_folder(tmp_path, {
        "pout/ss_hot": "peak_dbm = 5.5\n",
        "pout/tt": "peak_dbm = 7\n",
        "dr/tt_sample_1": "range_db = 40\n",
        "dr/tt_sample_2": "range_db = 30\n",
        "dr/tt_sample_3": "dr.py: tone moves\n"})
    text = render(str(folder))
    assert "| peak | at least 4 |" in text
    assert "| Figure | tt | ss_hot |" in text
    assert "| peak_dbm | 7 | 5.5 |" in text
    assert "| range_db | 30 | 40 |" in text
    assert "2 mismatch samples at tt." in text
    assert "No figure from tt_sample_3" in text
    assert "verdict was OPEN" in text


def test_missing_post_log_fails(tmp_path):
    folder = run_folder(tmp_path, {"pout/tt": "peak_dbm = 7\n"})
    (folder / "spec" / "pout" / "tt" / "post.log").unlink()
    with pytest.raises(MeasureError, match="post.log is missing"):
        render(str(folder))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="run signoff first"):
        render(str(tmp_path))


def test_corners_and_samples_of_one_bench_are_both_given(tmp_path):
    folder = run_folder(tmp_path, {
        "amam/ss_cold_low": "err_db = 0.6\n",
        "amam/tt": "err_db = 0.3\n",
        "amam/tt_sample_1": "err_db = 0.4\n",
        "amam/ss_cold_low_sample_1": "err_db = 0.9\n",
        "amam/ss_cold_low_sample_2": "err_db = 0.5\n"})
    text = render(str(folder))
    assert "| Figure | tt | ss_cold_low |" in text
    assert "| err_db | 0.3 | 0.6 |" in text
    assert "1 mismatch samples at tt." in text
    assert "2 mismatch samples at ss_cold_low." in text
    assert "| err_db | 0.5 | 0.9 |" in text
