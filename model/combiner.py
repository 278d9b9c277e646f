import math

import numpy as np

from model import ModelError
from model.spice import assignments, evaluate, subckt

MIM = "sky130_fd_pr__cap_mim_m3_1"
GROUND = ("0", "vss")


class Network:
    """A linear RLC network with coupled inductors, solved by nodal analysis at one frequency.

    Each branch's stage is a source behind its on-resistance at its port (pa_a, pa_b).
    """

    def __init__(self):
        self.resistors, self.capacitors, self.inductors, self.couplings = [], [], {}, []
        self.admittances = []

    def resistor(self, a, b, ohm):
        if not ohm > 0:
            raise ModelError(f"resistor of {ohm} ohm between {a} and {b}")
        self.resistors.append((a, b, ohm))

    def capacitor(self, a, b, farad):
        if not farad > 0:
            raise ModelError(f"capacitor of {farad} F between {a} and {b}")
        self.capacitors.append((a, b, farad))

    def inductor(self, name, a, b, henry):
        if not henry > 0:
            raise ModelError(f"inductor {name} of {henry} H")
        self.inductors[name] = (a, b, henry)

    def coupling(self, first, second, k):
        if not 0 < k < 1:
            raise ModelError(f"coupling {k} between {first} and {second}")
        self.couplings.append((first, second, k))

    def admittance(self, node, values):
        """A load to ground given by its admittance at each harmonic: {harmonic: siemens}."""
        self.admittances.append((node, dict(values)))

    def nodes(self):
        found = set()
        for a, b, _ in self.resistors + self.capacitors + list(self.inductors.values()):
            found.update((a, b))
        found.update(node for node, _ in self.admittances)
        return sorted(node for node in found if node not in GROUND)

    def solve(self, frequency, ports, on_resistance, harmonic=1):
        """Node voltages and port currents for a unit source behind on_resistance at each port.

        Returns (voltages, currents): voltages[node][p] and currents[q][p] are the node voltage
        and the current out of port q's source for a unit source at port p.
        """
        nodes = self.nodes()
        for port in ports:
            if port not in nodes:
                raise ModelError(f"the network has no port {port}")
        index = {node: k for k, node in enumerate(nodes)}
        names = sorted(self.inductors)
        size = len(nodes) + len(names)
        matrix = np.zeros((size, size), complex)
        omega = 2 * math.pi * frequency

        def stamp(a, b, y):
            for node, sign in ((a, 1), (b, -1)):
                if node in index:
                    matrix[index[node], index[node]] += y
                    other = b if sign == 1 else a
                    if other in index:
                        matrix[index[node], index[other]] -= y

        for a, b, ohm in self.resistors:
            stamp(a, b, 1 / ohm)
        for a, b, farad in self.capacitors:
            stamp(a, b, 1j * omega * farad)
        for node, values in self.admittances:
            if harmonic not in values:
                raise ModelError(f"the load at {node} has no admittance at harmonic {harmonic}")
            stamp(node, "0", values[harmonic])
        for port in ports:
            stamp(port, "0", 1 / on_resistance)

        # inductor branches: current from a to b, and a - b = j w (L i + M i')
        for k, name in enumerate(names):
            a, b, henry = self.inductors[name]
            row = len(nodes) + k
            if a in index:
                matrix[index[a], row] += 1
                matrix[row, index[a]] += 1
            if b in index:
                matrix[index[b], row] -= 1
                matrix[row, index[b]] -= 1
            matrix[row, row] -= 1j * omega * henry
        for first, second, k in self.couplings:
            for name in (first, second):
                if name not in self.inductors:
                    raise ModelError(f"coupling names {name}, which is not an inductor")
            mutual = k * math.sqrt(self.inductors[first][2] * self.inductors[second][2])
            row, column = len(nodes) + names.index(first), len(nodes) + names.index(second)
            matrix[row, column] -= 1j * omega * mutual
            matrix[column, row] -= 1j * omega * mutual

        drive = np.zeros((size, len(ports)), complex)
        for p, port in enumerate(ports):
            drive[index[port], p] = 1 / on_resistance
        solution = np.linalg.solve(matrix, drive)
        voltages = {node: solution[index[node]] for node in nodes}
        currents = np.array([(np.eye(len(ports))[q] - voltages[port]) / on_resistance
                             for q, port in enumerate(ports)])
        return voltages, currents


def combiner(text, mim_farad, name="outphase_comb"):
    """The combiner's network from its netlist, with each MIM capacitor's value from mim_farad(w, l)."""
    ports, body = subckt(text, name)
    if ports != ["pa_a", "pa_b", "rfout", "vss"]:
        raise ModelError(f"{name} has ports {ports}, not pa_a pa_b rfout vss")
    params, network = {}, Network()
    for line in body:
        words = line.split()
        head = words[0].lower()
        if head == ".param":
            for key, value in assignments(words[1:]).items():
                params[key] = evaluate(value, params)
            continue
        if len(words) < 4:
            raise ModelError(f"the combiner model cannot read {line!r}")
        nodes = [word.lower() for word in words[1:3]]
        kind = head[0]
        if kind == "r":
            network.resistor(*nodes, evaluate(words[3], params))
        elif kind == "l":
            network.inductor(head, *nodes, evaluate(words[3], params))
        elif kind == "k":
            network.coupling(words[1].lower(), words[2].lower(), evaluate(words[3], params))
        elif kind == "c":
            network.capacitor(*nodes, evaluate(words[3], params))
        elif kind == "x" and len(words) > 3 and words[3].lower() == MIM:
            size = assignments(words[4:])
            if "w" not in size or "l" not in size:
                raise ModelError(f"{head} gives no w or l")
            network.capacitor(*nodes, mim_farad(evaluate(size["w"], params), evaluate(size["l"], params)))
        else:
            raise ModelError(f"the combiner model cannot read {line!r}")
    if not network.inductors or not network.couplings:
        raise ModelError(f"{name} holds no coupled inductors")
    return network


def wire_loads(text, nets, name="outphase_rf"):
    """{net: farad} of the wire capacitors to vss that the transmitter puts on the given nets."""
    _, body = subckt(text, name)
    found = {}
    for line in body:
        words = line.split()
        if words[0].lower().startswith("c") and len(words) >= 4:
            a, b = words[1].lower(), words[2].lower()
            for net in nets:
                if {a, b} == {net, "vss"}:
                    found[net] = found.get(net, 0.0) + evaluate(words[3], {})
    missing = [net for net in nets if net not in found]
    if missing:
        raise ModelError(f"{name} puts no wire load on {', '.join(missing)}")
    return found


def loaded(comb_text, rf_text, mim_farad, detector=None, load_ohm=50.0):
    """The combiner with the transmitter's wire loads, the detector's input and the 50 ohm load."""
    network = combiner(comb_text, mim_farad)
    for net, farad in wire_loads(rf_text, ["pa_a", "pa_b", "rfout"]).items():
        network.capacitor(net, "vss", farad)
    network.resistor("rfout", "vss", load_ohm)
    if detector is not None:
        network.admittance("rfout", detector)
    return network
