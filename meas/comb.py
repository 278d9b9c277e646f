import numpy as np

from meas.bench import load, segment
from meas.report import figure, run
from meas.settle import settled_phasor

LOAD_OHM = 50.0


def main():
    # the primary's inductor current is the current into each branch of the combiner
    data, table = load("pout", ["v(rfout)", "v(xdut.pa_a)", "v(xdut.pa_b)",
                                "l.xdut.xcomb.lpa#branch", "l.xdut.xcomb.lpb#branch"])
    t = data["time"]
    _, end = segment(table, 1)

    delivered = 0.0
    for branch in ("a", "b"):
        volts = settled_phasor(t, data[f"v(xdut.pa_{branch})"], end)
        amps = settled_phasor(t, data[f"l.xdut.xcomb.lp{branch}#branch"], end)
        impedance = volts / amps
        delivered += 0.5 * np.real(volts * np.conj(amps))
        figure(f"z{branch}_re_ohm", impedance.real)
        figure(f"z{branch}_im_ohm", impedance.imag)

    out = settled_phasor(t, data["v(rfout)"], end)
    figure("eff_pct", 100 * abs(out) ** 2 / (2 * LOAD_OHM) / delivered)


if __name__ == "__main__":
    run(main)
