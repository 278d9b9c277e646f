from meas.bench import cpu_seconds
from meas.det import report
from meas.report import figure, run

CASES = {2: "normal_50", 3: "normal_60"}


def main():
    report("det_backoff", CASES)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
