import math

import numpy as np

from model import ModelError

LOAD_OHM = 50.0
HARMONICS = (1, 3, 5, 7, 9)
PORTS = ("pa_a", "pa_b")
OUTPUT = "rfout"
REQUIRED = ("f0", "vdd", "on_resistance", "edge", "loss_mw", "gain_a", "gain_b", "phase_a", "phase_b")
BALANCE = {"imbalance": 0.0, "skew": 0.0}


class Branch:
    """A limiter followed by its on-resistance.

    Its fundamental is scale * g(phi) * 2 vdd / pi, turned by sign * phi + theta(phi) and delayed
    by `delay`, where g and theta are polynomials in phi (radians, lowest order first). Harmonic n
    of the trapezoid follows with 1 / n and the edge's sinc.
    """

    def __init__(self, sign, gain, phase, scale=1.0, delay=0.0):
        self.sign = sign
        self.gain = np.asarray(gain, float)
        self.phase = np.asarray(phase, float)
        self.scale = scale
        self.delay = delay

    def fundamental(self, phi):
        phi = np.asarray(phi, float)
        return np.polynomial.polynomial.polyval(phi, self.gain), np.polynomial.polynomial.polyval(phi, self.phase)

    def source(self, phi, harmonic, vdd, edge, f0, extra=0.0):
        """Harmonic `harmonic` of the branch's limiter output, as a phasor in volts."""
        gain, phase = self.fundamental(phi)
        shape = np.sinc(harmonic * f0 * edge) / np.sinc(f0 * edge)
        angle = harmonic * (self.sign * np.asarray(phi, float) + phase + extra - 2 * math.pi * f0 * self.delay)
        return self.scale * gain * 2 * vdd / (harmonic * math.pi) * shape * np.exp(1j * angle)


class Transmitter:
    """Two branches into the combiner network, loaded by 50 ohm.

    The imbalance e and skew s set branch A's amplitude to 1 + e/2 and branch B's to 1 - e/2 of
    their fitted values, and delay A by s/2 and B by -s/2.
    """

    def __init__(self, network, parameters):
        self.network = network
        self.parameters = checked(parameters)
        p = self.parameters
        self.f0, self.vdd, self.edge = p["f0"], p["vdd"], p["edge"]
        self.loss_mw = p["loss_mw"]
        imbalance, skew = p["imbalance"], p["skew"]
        self.branches = (Branch(1, p["gain_a"], p["phase_a"], 1 + imbalance / 2, skew / 2),
                         Branch(-1, p["gain_b"], p["phase_b"], 1 - imbalance / 2, -skew / 2))
        self.transfer, self.currents = {}, {}
        for harmonic in HARMONICS:
            voltages, currents = network.solve(harmonic * self.f0, PORTS, p["on_resistance"], harmonic)
            if OUTPUT not in voltages:
                raise ModelError(f"the network has no node {OUTPUT}")
            self.transfer[harmonic] = voltages[OUTPUT]
            self.currents[harmonic] = currents

    def sources(self, phi, harmonic, jitter=(0.0, 0.0)):
        return np.stack([branch.source(phi, harmonic, self.vdd, self.edge, self.f0, extra)
                         for branch, extra in zip(self.branches, jitter)], axis=-1)

    def output(self, phi, harmonic=1, jitter=(0.0, 0.0)):
        """Output phasor at rfout, in volts."""
        return self.sources(phi, harmonic, jitter) @ self.transfer[harmonic]

    def output_mw(self, phi):
        return 1e3 * np.abs(self.output(phi)) ** 2 / (2 * LOAD_OHM)

    def network_mw(self, phi):
        """Power that the two limiters put into their on-resistances and the network, every harmonic."""
        total = 0.0
        for harmonic in HARMONICS:
            volts = self.sources(phi, harmonic)
            amps = volts @ self.currents[harmonic].T
            total = total + 0.5 * np.real(np.sum(volts * np.conj(amps), axis=-1))
        return 1e3 * total

    def supply_mw(self, phi):
        """vdd_pa power: the limiters' power plus the stages' own switching loss."""
        return self.network_mw(phi) + self.loss_mw

    def null_db(self):
        """Output at phi = 90 deg against phi = 0, in dB."""
        return 20 * math.log10(abs(self.output(math.pi / 2)) / abs(self.output(0.0)))

    def imbalanced(self, imbalance, skew):
        """The same transmitter with the given imbalance and skew (seconds) between its branches."""
        return Transmitter(self.network, {**self.parameters, "imbalance": imbalance, "skew": skew})

    def sweep(self, angles_deg):
        """(AM-AM in dB against cos(phi), AM-PM in degrees against phi = 0) at each angle."""
        phi = np.radians(np.asarray(angles_deg, float))
        out = self.output(phi)
        reference = self.output(0.0)
        amam = 20 * np.log10(np.abs(out) / abs(reference)) - 20 * np.log10(np.cos(phi))
        ampm = np.degrees(np.angle(out / reference))
        return amam, ampm


def checked(parameters):
    """The parameters, each present and finite, or ModelError."""
    if not isinstance(parameters, dict):
        raise ModelError("the model's parameters are not a table")
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise ModelError(f"the model's parameters lack {', '.join(missing)}")
    result = {}
    for key in REQUIRED:
        try:
            value = np.asarray(parameters[key], float)
        except (TypeError, ValueError):
            raise ModelError(f"parameter {key} is not a number ({parameters[key]!r})") from None
        if value.size == 0 or not np.all(np.isfinite(value)):
            raise ModelError(f"parameter {key} is not finite ({parameters[key]!r})")
        result[key] = value if key.startswith(("gain", "phase")) else float(value)
    for key, default in BALANCE.items():
        value = parameters.get(key, default)
        try:
            result[key] = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"parameter {key} is not a number ({value!r})") from None
        if not math.isfinite(result[key]):
            raise ModelError(f"parameter {key} is not finite ({value!r})")
    for key in ("f0", "vdd", "on_resistance"):
        if not result[key] > 0:
            raise ModelError(f"parameter {key} must be positive, not {result[key]}")
    if not 0 <= result["edge"] * result["f0"] < 1 / 3:
        raise ModelError(f"edge of {result['edge']} s does not fit a period")
    if not abs(result["imbalance"]) < 2:
        raise ModelError(f"an imbalance of {result['imbalance']} leaves a branch without gain")
    if not abs(result["skew"] * result["f0"]) < 0.5:
        raise ModelError(f"a skew of {result['skew']} s is more than half a period")
    return result
