import math
import os
import re

from meas import MeasureError
from meas.netlist import logical_lines, subcircuits

NFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
PFETS = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
MOS = NFETS + PFETS
RESISTOR = "sky130_fd_pr__res_high_po"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
SUPPLIES = ("vdd_drv", "vdd_pa", "vss")


class Device:
    def __init__(self, name, model, nodes, params):
        self.name, self.model, self.nodes = name, model, nodes
        self.params = params

    def number(self, key, default=None):
        # the extraction names a poly resistor's width in its model, as _0p35 for 0.35 um
        width = re.fullmatch(r"sky130_fd_pr__res_high_po_(\d+)p(\d+)", self.model)
        if key == "w" and key not in self.params and width:
            return float(f"{width.group(1)}.{width.group(2)}")
        if key not in self.params:
            if default is None:
                raise MeasureError(f"{self.name} has no {key}")
            return default
        try:
            return float(self.params[key])
        except ValueError:
            raise MeasureError(f"{self.name} has {key}={self.params[key]!r}, not a number") from None

    @property
    def kind(self):
        for model in (*MOS, CAPACITOR):
            if self.model == model:
                return model
        if self.model.startswith(RESISTOR):
            return RESISTOR
        raise MeasureError(f"{self.name} is a {self.model}, which is no device of the core")

    @property
    def area(self):
        """l·w·mult, the area that the kit's mismatch term divides by, in um2."""
        return self.number("l") * self.number("w") * self.number("mult", 1.0)

    @property
    def key(self):
        """Model with gate and channel nets for a transistor, model and nets for a passive."""
        if self.kind in MOS:
            drain, gate, source = self.nodes[:3]
            return self.kind, gate, frozenset((drain, source))
        return self.kind, frozenset(self.nodes[:2])


def parsed(line):
    words = line.split()
    plain = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if len(plain) < 4:
        raise MeasureError(f"cannot read the device {line!r}")
    return Device(plain[0].lower(), plain[-1].lower(), [node.lower() for node in plain[1:-1]], params)


def flat_schematic(text, top="outphase_core"):
    """The schematic's devices under `top`, named instance.device, with nets as the extraction names
    them: ports of `top` as they are, inner nets of an instance as instance_net."""
    cells = subcircuits(text)
    if top not in cells:
        raise MeasureError(f"the schematic holds no {top}")
    leaves = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            leaves[current] = []
        elif word == ".ends":
            current = None
        elif current and word.startswith("x"):
            leaves[current].append(line)
    devices = []
    for name, nodes, model, _ in cells[top][1]:
        if model not in cells:
            raise MeasureError(f"{top} instantiates {model}, which the schematic does not hold")
        ports = dict(zip(cells[model][0], nodes))
        for line in leaves[model]:
            device = parsed(line)
            device.name = f"{name}.{device.name}"
            device.nodes = [ports.get(node, f"{name}_{node}") for node in device.nodes]
            devices.append(device)
    return devices


def extracted(text, top="outphase_core"):
    """The devices of `top` in an extracted netlist."""
    inside, devices = False, []
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            inside = line.split()[1].lower() == top
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x"):
            devices.append(parsed(line))
    if not devices:
        raise MeasureError(f"the extraction holds no device of {top}")
    return devices


def paired(schematic, layout):
    """[(schematic device, [extracted devices])] by model and nets; a device left over fails."""
    groups = {}
    for device in layout:
        groups.setdefault(device.key, []).append(device)
    pairs = []
    for device in schematic:
        found = groups.pop(device.key, None)
        if not found:
            raise MeasureError(f"no extracted device matches {device.name}")
        pairs.append((device, found))
    if groups:
        left = ", ".join(device.name for found in groups.values() for device in found)
        raise MeasureError(f"extracted devices with no schematic device: {left}")
    return pairs


def global_parameters(root):
    """The kit's mismatch coefficients of models_global.spice, by name."""
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    return {name.lower(): float(value)
            for name, value in re.findall(r"(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text)}


def kit_sigma(device, coefficients):
    """One sigma of the device's mismatch: threshold in volts for a transistor, relative value for
    a passive, with the geometry terms of the kit's own subcircuits."""
    l, w, mult = device.number("l"), device.number("w"), device.number("mult", 1.0)
    kind = device.kind
    try:
        if kind == "sky130_fd_pr__nfet_01v8":
            shape = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
            return coefficients["sw_mm_vth0_sky130_fd_pr__nfet_01v8"] * shape / math.sqrt(l * w * mult)
        if kind in MOS:
            # the other fets' subcircuits scale the global threshold, not its mismatch term
            return coefficients[f"sw_mm_vth0_{kind}"] / math.sqrt(l * w * mult)
        if kind == RESISTOR:
            return coefficients["sw_mm_sky130_fd_pr__res_high_po"] / math.sqrt(l * w * mult)
        return coefficients["sw_mm_cmim"] / math.sqrt(l * w * mult)
    except KeyError as missing:
        raise MeasureError(f"the kit gives no {missing.args[0]}") from None
