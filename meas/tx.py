import math

from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, load, segment, supply_mw
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import amplitude, dbm, phasor

RESET_FLOOR_DB = -30.0


def main():
    data, table = load("tx", ["v(rfout)", "v(vdd_pa)", "i(vpa)", "v(vdd_drv)", "i(vdrv)", "v(vdd_a)", "i(va)"])
    t, out = data["time"], data["v(rfout)"]

    # both off after reset; a residual this small has no settled level to test
    _, off_end = segment(table, 1)
    off = amplitude(phasor(t, out, off_end - WINDOW, 16))

    _, on_end = segment(table, 2)
    on = amplitude(settled_phasor(t, out, on_end))

    off_db = 20 * math.log10(max(off, 1e-12) / on)
    if off_db > RESET_FLOOR_DB:
        raise MeasureError(f"after reset the output is only {-off_db:.1f} dB below normal mode, "
                           "so the register did not hold both branches off")
    figure("off_db", off_db)
    figure("pout_dbm", dbm(on))

    # every supply of the IP with its register, which pout on outphase_rf leaves out
    supplies = [supply_mw(data, rail, source, on_end - WINDOW, on_end)
                for rail, source in (("vdd_pa", "vpa"), ("vdd_drv", "vdrv"), ("vdd_a", "va"))]
    figure("pdc_mw", sum(supplies))
    figure("analog_mw", supplies[2])
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
