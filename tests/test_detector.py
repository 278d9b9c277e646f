import numpy as np
import pytest

from meas import MeasureError
from meas.detector import CASES, waits
from meas.tone import F0

ZERO = 0.92
STEP = 0.048
START = 40e-9
LENGTH = 145e-9


def rising_record(tau):
    """The test pin rising from ZERO by STEP with time constant tau at START, and its segments."""
    t = np.arange(0, START + 6 * LENGTH, 1 / (40 * F0))
    test = ZERO + STEP * (1 - np.exp(-np.clip(t - START, 0, None) / tau))
    table = {1: (1.1e-9, START - 0.2e-9)}
    for number in CASES:
        begin = START + (number - 2) * LENGTH
        table[number] = (begin + 1.1e-9, begin + LENGTH - 0.2e-9)
    return {"time": t, "v(test)": test}, table


def test_time_constant_of_the_first_rise():
    data, table = rising_record(13e-9)
    tau = waits(data, table, ZERO, {case: STEP for case in CASES.values()})
    # the change is taken at the end of segment 1, 0.2 ns before the output starts
    assert tau == pytest.approx(13.2e-9, abs=0.1e-9)


def test_a_case_that_waits_less_than_six_time_constants_fails():
    data, table = rising_record(21e-9)
    with pytest.raises(MeasureError, match="less than 6 time constants"):
        waits(data, table, ZERO, {case: STEP for case in CASES.values()})
