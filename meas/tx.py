import math

from meas import MeasureError
from meas.bench import WINDOW, cpu_seconds, load, segment, supply_mw
from meas.report import figure, run
from meas.settle import settled_phasor
from meas.tone import amplitude, dbm, phasor

OFF_FLOOR_DB = -30.0
SUPPLIES = (("vdd_pa", "vpa"), ("vdd_drv", "vdrv"), ("vdd_a", "va"))


def supplies_mw(data, end):
    """Power from each supply of the IP over the last window before `end`, in mW."""
    return [supply_mw(data, rail, source, end - WINDOW, end) for rail, source in SUPPLIES]


def quiet_db(t, out, end, on, mode):
    """Output over the last window before `end` against normal mode, in dB.

    Raises MeasureError unless it is at least 30 dB down, so a register or cell that leaves a
    branch switching in `mode` fails here. A residual this small has no settled level to test.
    """
    level = amplitude(phasor(t, out, end - WINDOW, 16))
    db = 20 * math.log10(max(level, 1e-12) / on)
    if db > OFF_FLOOR_DB:
        raise MeasureError(f"in {mode} the output is only {-db:.1f} dB below normal mode")
    return db


def main():
    data, table = load("tx", ["v(rfout)", "v(vdd_pa)", "i(vpa)", "v(vdd_drv)", "i(vdrv)", "v(vdd_a)", "i(va)"])
    t, out = data["time"], data["v(rfout)"]

    _, on_end = segment(table, 3)
    on = amplitude(settled_phasor(t, out, on_end))
    _, sleep_end = segment(table, 1)
    _, off_end = segment(table, 2)
    figure("off_db", quiet_db(t, out, sleep_end, on, "sleep after reset"))
    figure("both_off_db", quiet_db(t, out, off_end, on, "both off"))
    figure("pout_dbm", dbm(on))

    # every supply of the IP with its register, which pout on outphase_rf leaves out
    sleep = supplies_mw(data, sleep_end)
    figure("sleep_uw", 1e3 * sum(sleep))
    figure("sleep_drv_uw", 1e3 * sleep[1])
    off = supplies_mw(data, off_end)
    figure("both_off_mw", sum(off))
    figure("both_off_drv_mw", off[1])
    normal = supplies_mw(data, on_end)
    figure("pdc_mw", sum(normal))
    figure("analog_mw", normal[2])
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
