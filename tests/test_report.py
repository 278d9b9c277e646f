import numpy as np
import pytest

from meas import MeasureError, Unsettled
from meas.report import figure, run


def test_figure_line(capsys):
    figure("pout.peak_dbm", np.float64(21.123456789))
    figure("logic.failures", 0)
    assert capsys.readouterr().out == "pout.peak_dbm = 21.1235\nlogic.failures = 0\n"


@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, "fast", None])
def test_figure_needs_a_finite_number(value):
    with pytest.raises(MeasureError):
        figure("tx.pout_dbm", value)


def exit_code(main):
    with pytest.raises(SystemExit) as stop:
        run(main)
    return stop.value.code


def test_run_prints_figures_on_success(capsys):
    assert exit_code(lambda: figure("det.err_db", -0.25, digits=3)) == 0
    assert capsys.readouterr().out == "det.err_db = -0.25\n"


@pytest.mark.parametrize("error", [MeasureError("no column"), Unsettled("tone moves 0.2 dB")])
def test_measure_error_exits_1_without_figures(capsys, error):
    def main():
        figure("pout.pdc_mw", 12.5)
        raise error

    assert exit_code(main) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert str(error) in output.err


def test_other_error_exits_2(capsys):
    def main():
        figure("pout.pdc_mw", 12.5)
        return 1 / 0

    assert exit_code(main) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "ZeroDivisionError" in output.err


def test_figure_prints_directly_after_a_run(capsys):
    exit_code(lambda: None)
    figure("a.b", 1.5)
    assert capsys.readouterr().out == "a.b = 1.5\n"
