from meas.bench import WINDOW, cpu_seconds, load, segment, supply_mw
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import amplitude, dbm

LOAD_OHM = 50.0


def main():
    data, table = load("pout", ["v(rfout)", "v(vdd_pa)", "i(vpa)", "v(vdd_drv)", "i(vdrv)", "v(vdd_a)", "i(va)"])
    _, end = segment(table, 1)
    out = amplitude(settled_phasor(data["time"], data["v(rfout)"], end))
    pout_mw = 1e3 * out ** 2 / (2 * LOAD_OHM)

    pa = supply_mw(data, "vdd_pa", "vpa", end - WINDOW, end)
    drv = supply_mw(data, "vdd_drv", "vdrv", end - WINDOW, end)
    analog = supply_mw(data, "vdd_a", "va", end - WINDOW, end)

    figure("peak_dbm", dbm(out))
    figure("de_pct", 100 * pout_mw / pa)
    figure("pdc_mw", pa + drv + analog)
    figure("pa_mw", pa)
    figure("drv_mw", drv)
    figure("analog_mw", analog)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
