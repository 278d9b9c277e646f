from meas import record
from meas.bench import cpu_seconds
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import amplitude, dbm


def main():
    data = record.read(record.locate("core.dat"), ["v(rfout)"])
    time = data["time"]
    out = amplitude(settled_phasor(time, data["v(rfout)"], time[-1]))
    figure("peak_dbm", dbm(out))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
