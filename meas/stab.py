import re

import numpy as np

from meas import MeasureError, netlist, record
from meas.bench import cpu_seconds
from meas.report import figure, run

TEMPLATE = "benches/stab.sp"
LOOPS = ("a", "b")
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po(?:_(\d+)p(\d+))?$")
JOINED_V = 0.01
ENABLED = 0.9


def feedback(cells, core, branch):
    """Gate, drain, and the resistor from the gate to the sleep switch, of driver `branch`, from the
    driver schematic or the extracted core."""
    ports, members = cells["outphase_core"]
    driver = [name for name, _, model, _ in members if model == "outphase_drv" and name.endswith(branch)]
    if driver:
        place, members = f"{core}.{driver[0]}", cells["outphase_drv"][1]
        gate, drain, feed = f"{place}.g", f"{place}.d", f"{place}.f"
        nets = {"g", "f"}
    else:
        place = core
        gate, drain, feed = (f"{core}.xdrv{branch}_{net}" for net in ("g", "d", "f"))
        nets = {f"xdrv{branch}_g", f"xdrv{branch}_f"}
    found = [(name, model, params) for name, nodes, model, params in members
             if RESISTOR.match(model) and set(nodes[:2]) == nets]
    if len(found) != 1:
        raise MeasureError(f"driver {branch}: {len(found)} feedback resistors between gate and switch, not one")
    name, model, params = found[0]
    width = RESISTOR.match(model)
    body = f"r.{place}.{name}.rbody" if not width[1] else f"r.{place}.{name}.x0.rbody"
    return {"gate": gate, "drain": drain, "feed": feed, "body": body, "length": params["l"],
            "width": params.get("w") or f"{width[1]}.{width[2]}"}


def deck(template, header, cells_path):
    """The stab deck with the names of this netlist filled in."""
    text, cells = netlist.compose(template, header, cells_path)
    core = netlist.place(text, cells)["core"]
    names = {}
    for branch in LOOPS:
        for key, value in feedback(cells, core, branch).items():
            names[f"{key}_{branch}"] = value
    return netlist.fill(text, cells, names)


def own_bias(text):
    """The gate, drain and rail voltages that the deck printed before it opened the loops."""
    found = {name: float(value) for name, value in re.findall(r"(?m)^((?:bias|mode)_\w+) = (\S+)", text)}
    wanted = ["bias_rail"] + [f"bias_{node}_{name}" for name in LOOPS for node in ("gate", "drain")]
    wanted += [f"mode_en_{name}" for name in LOOPS]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise MeasureError(f"run.log gives no {', '.join(missing)}")
    return found


def normal_mode(bias):
    """The loops are judged with each driver's nand gate open, as in normal mode."""
    for name in LOOPS:
        enable = bias[f"mode_en_{name}"]
        if enable < ENABLED * bias["bias_rail"]:
            raise MeasureError(f"driver {name}: its enable sits at {enable:.3f} V, so the operating point "
                               "is not normal mode")


def phase_margin(frequency, loop):
    """Worst margin over every unity-gain crossing of the return ratio `loop`."""
    magnitude = np.abs(loop)
    if not magnitude[0] > 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no feedback to judge")
    if abs(np.angle(loop[0], deg=True)) > 90:
        raise MeasureError("the return ratio is negative at the lowest frequency, so the loop is not negative feedback")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    level = np.log(magnitude)
    cross = np.flatnonzero(np.sign(level[:-1]) != np.sign(level[1:]))
    if cross.size == 0:
        raise MeasureError("the loop gain never falls to 1 within the sweep")
    margins, unity = [], []
    for k in cross:
        fraction = level[k] / (level[k] - level[k + 1])
        margins.append(180 + phase[k] + fraction * (phase[k + 1] - phase[k]))
        unity.append(frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction)
    worst = int(np.argmin(margins))
    return margins[worst], unity[worst]


def bench():
    """Fill in and run the deck, as a command testbench of signoff, then measure."""
    folder = record.locate("")
    text = deck(TEMPLATE, *netlist.supplied())
    netlist.simulate(text, folder, "stab")
    main()


def main():
    columns = [f"loop_{name}_{part}" for name in LOOPS for part in ("re", "im")]
    data = record.read(record.locate("stab.dat"), columns, scale="frequency")
    bias = own_bias(open(record.locate("run.log"), encoding="utf-8", errors="replace").read())
    normal_mode(bias)
    worst = None
    for name in LOOPS:
        gate, drain = bias[f"bias_gate_{name}"], bias[f"bias_drain_{name}"]
        # the replica resistor stands in for the cell's own, which must join gate and drain
        if abs(gate - drain) > JOINED_V:
            raise MeasureError(f"driver {name}: gate {gate:.3f} V and drain {drain:.3f} V are not joined "
                               "by the cell's feedback, so the replica would measure another loop")
        figure(f"bias_{name}_pct", 100 * (gate / (bias["bias_rail"] / 2) - 1))
        loop = data[f"loop_{name}_re"] + 1j * data[f"loop_{name}_im"]
        margin, unity = phase_margin(data["frequency"], loop)
        figure(f"pm_{name}_deg", margin)
        figure(f"unity_{name}_mhz", unity / 1e6)
        figure(f"dc_gain_{name}", abs(loop[0]))
        worst = margin if worst is None else min(worst, margin)
    figure("pm_deg", worst)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    run(bench)
