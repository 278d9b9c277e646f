import math

import numpy as np

from meas.bench import WINDOW, cpu_seconds, load, segment
from meas.report import figure, run
from meas.settle import period_mean, settle_time, settled_phasor
from meas.tone import F0, track

NODES = ["v(xdut.xcore.xdrva.g)", "v(xdut.xcore.xdrva.d)", "v(xdut.xcore.xdrvb.g)", "v(xdut.xcore.xdrvb.d)", "v(xdut.vb_det)"]
BAND_OF_VDD = 0.02
BAND_DB = 0.1


def tone_settle(t, out, start, end):
    """Time from `start` until the one-period tone stays within 0.1 dB of its settled value."""
    final = abs(settled_phasor(t, out, end))
    starts, phasors = track(t, out, start, end)
    level = 20 * np.log10(np.maximum(np.abs(phasors), 1e-9) / final)
    return settle_time(starts + 1 / F0, level, start, BAND_DB, final=0.0)


def main():
    data, table = load("start", ["v(rfout)", "v(vdd_a)", *NODES])
    t, out = data["time"], data["v(rfout)"]

    # power-up, from the supply's 90 % point
    start, end = segment(table, 1)
    vdd = data["v(vdd_a)"][(t >= end - WINDOW) & (t <= end)].mean()
    powerup = 0.0
    for node in NODES:
        starts, means = period_mean(t, data[node], start, end)
        node_time = settle_time(starts + 1 / F0, means, start, BAND_OF_VDD * vdd, final=means[-1])
        figure(f"{node[2:-1].replace('xdut.', '').replace('.', '_')}_ns", 1e9 * node_time)
        powerup = max(powerup, node_time)

    normal = tone_settle(t, out, *segment(table, 2))
    segment(table, 3)
    swap = tone_settle(t, out, *segment(table, 4))

    figure("powerup_ns", 1e9 * powerup)
    figure("normal_ns", 1e9 * normal)
    figure("swap_ns", 1e9 * swap)
    figure("settle_ns", 1e9 * max(powerup, normal, swap))
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(main)
