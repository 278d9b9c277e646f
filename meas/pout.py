from meas.bench import WINDOW, cpu_seconds, load, segment, supply_mw
from meas.comb import COLUMNS, LOAD_OHM, combiner_figures
from meas.power import current_figures
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import amplitude, dbm

SUPPLIES = ["v(vdd_pa)", "i(vpa)", "v(vdd_drv)", "i(vdrv)", "v(vdd_a)", "i(va)"]
PINS = ["l.xdut.xcomb.lha#branch", "l.xdut.xcomb.lhb#branch", "@c.xdut.cw_pa_a[i]", "@c.xdut.cw_pa_b[i]",
        "@rsa[i]", "@rsb[i]", "@c.xdut.cw_ina[i]", "@c.xdut.cw_inb[i]"]


def core_vss_current(data):
    """The current out of the core's vss pin, by Kirchhoff's law over its other pins.

    In come the vdd_pa and vdd_drv supplies and each input's drive current less its wire load;
    out go each stage output's combiner branch (its series inductor) and wire load. The enable
    pins carry only the gate current of a held input, tens of uA, and are left out.
    """
    into = -data["i(vpa)"] - data["i(vdrv)"]
    for branch in ("a", "b"):
        into = into + data[f"@rs{branch}[i]"] - data[f"@c.xdut.cw_in{branch}[i]"]
        into = into - data[f"l.xdut.xcomb.lh{branch}#branch"] - data[f"@c.xdut.cw_pa_{branch}[i]"]
    return into


def main():
    data, table = load("pout", [*COLUMNS, *SUPPLIES, *PINS])
    _, end = segment(table, 1)
    out = amplitude(settled_phasor(data["time"], data["v(rfout)"], end))
    pout_mw = 1e3 * out ** 2 / (2 * LOAD_OHM)

    pa = supply_mw(data, "vdd_pa", "vpa", end - WINDOW, end)
    drv = supply_mw(data, "vdd_drv", "vdrv", end - WINDOW, end)
    analog = supply_mw(data, "vdd_a", "va", end - WINDOW, end)

    figure("peak_dbm", dbm(out))
    figure("de_pct", 100 * pout_mw / pa)
    figure("overall_pct", 100 * pout_mw / (pa + drv + analog))
    figure("pdc_mw", pa + drv + analog)
    figure("pa_mw", pa)
    figure("drv_mw", drv)
    figure("analog_mw", analog)
    pins = {"vdd_pa": -data["i(vpa)"], "vdd_drv": -data["i(vdrv)"], "vss": core_vss_current(data)}
    for pin, current in pins.items():
        mean, rms, peak = current_figures(data["time"], current, end - WINDOW, end)
        figure(f"i{pin}_avg_ma", 1e3 * mean)
        figure(f"i{pin}_rms_ma", 1e3 * rms)
        figure(f"i{pin}_peak_ma", 1e3 * peak)
    for name, value in combiner_figures(data, end).items():
        figure(name, value)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
