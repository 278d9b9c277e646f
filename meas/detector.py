from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, load, segment, worst
from meas.det import CASES, WAITS, readings, time_constant, tone_errors
from meas.report import figure, run


def waits(data, table, zero, reading):
    """The time constant of the first rise, and a check that each case waits six of them."""
    t, test = data["time"], data["v(test)"]
    change = segment(table, 1)[1]
    tau = time_constant(t, test, change, zero, zero + reading[CASES[2]], segment(table, 2)[1])
    for number in CASES:
        _, end = segment(table, number)
        wait = end - 2 * WINDOW - segment(table, number - 1)[1]
        if wait < WAITS * tau:
            raise MeasureError(f"segment {number} waits {wait * 1e9:.1f} ns before its windows, "
                               f"less than {WAITS} time constants of {tau * 1e9:.2f} ns")
    return tau


def main():
    data, table = load("detector", ["v(rfout)", "v(test)"])
    zero, reading, tone = readings(data, table, CASES)
    tau = waits(data, table, zero, reading)
    error = tone_errors(reading, tone)

    figure("err_db", worst(error.values()))
    figure("tau_ns", 1e9 * tau)
    figure("zero_v", zero)
    for case in CASES.values():
        figure(f"dv_{case}_mv", 1e3 * reading[case])
        figure(f"err_{case}_db", error[case])
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
