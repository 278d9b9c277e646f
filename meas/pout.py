from meas.bench import WINDOW, cpu_seconds, load, segment, supply_mw
from meas.comb import COLUMNS, LOAD_OHM, combiner_figures
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import amplitude, dbm

SUPPLIES = ["v(vdd_pa)", "i(vpa)", "v(vdd_drv)", "i(vdrv)", "v(vdd_a)", "i(va)"]


def main():
    data, table = load("pout", [*COLUMNS, *SUPPLIES])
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
    for name, value in combiner_figures(data, end).items():
        figure(name, value)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
