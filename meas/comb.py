import numpy as np

from meas.settle import settled_phasor

LOAD_OHM = 50.0


def combiner_figures(data, end):
    """Each branch's impedance at the combiner's input and the combining efficiency.

    The primary's inductor current is the current into that branch of the combiner.
    """
    t = data["time"]
    figures, delivered = {}, 0.0
    for branch in ("a", "b"):
        volts = settled_phasor(t, data[f"v(xdut.pa_{branch})"], end)
        amps = settled_phasor(t, data[f"l.xdut.xcomb.lp{branch}#branch"], end)
        impedance = volts / amps
        delivered += 0.5 * np.real(volts * np.conj(amps))
        figures[f"z{branch}_re_ohm"] = impedance.real
        figures[f"z{branch}_im_ohm"] = impedance.imag
    out = settled_phasor(t, data["v(rfout)"], end)
    figures["comb_eff_pct"] = 100 * abs(out) ** 2 / (2 * LOAD_OHM) / delivered
    return figures


COLUMNS = ["v(rfout)", "v(xdut.pa_a)", "v(xdut.pa_b)", "l.xdut.xcomb.lpa#branch", "l.xdut.xcomb.lpb#branch"]
