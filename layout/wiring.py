import argparse
import heapq
import os
import sys

GROUPS = {
    "supplies": ["vdd_pa", "vdd_drv", "vss"],
    "stage_gates": ["ga", "gb"],
    "taper_gates": ["xdrva_d", "xdrva_x", "xdrva_y", "xdrvb_d", "xdrvb_x", "xdrvb_y"],
    "stage_outputs": ["pa_a", "pa_b"],
    "driver_inputs": ["ina", "inb", "en_a", "en_b", "xdrva_g", "xdrva_m", "xdrvb_g", "xdrvb_m"],
    "self_bias": ["xdrva_g", "xdrvb_g"],
    "nand_series": ["xdrva_m", "xdrvb_m"],
}
BRANCHES = {"a": ("ga", "pa_a", "xdrva_y"), "b": ("gb", "pa_b", "xdrvb_y")}
PROBES = ["taper", "pfet_near", "pfet_far", "nfet_near", "nfet_far", "taper_gate"]
SHORT_OHM = 1e-3


def net(node):
    """The net of an extracted node: Magic's rc extraction names its pieces NET__..."""
    return node.split("__")[0]


def read(text):
    """Logical lines of the netlist, continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device(line):
    """(nodes, model) of an x line: drain, gate, source, body for a transistor."""
    plain = [word for word in line.split()[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def short(lines, nets):
    """Every resistor inside `nets` dropped and each net's pieces joined into one node."""
    nets = set(nets)
    out = []
    for line in lines:
        kind = line[:1].upper()
        if kind == "R" and net(line.split()[1]) in nets:
            continue
        if kind in "XC":
            words = line.split()
            words = [words[0]] + [net(word) if "=" not in word and net(word) in nets else word for word in words[1:]]
            if kind == "C" and words[1] == words[2]:
                continue
            line = " ".join(words)
        out.append(line)
    return out


def graph(lines, name):
    """Resistor graph of one net: {node: [(neighbour, ohm)]}."""
    edges = {}
    for line in lines:
        if line[:1].upper() != "R":
            continue
        _, a, b, value = line.split()[:4]
        if net(a) != name:
            continue
        edges.setdefault(a, []).append((b, float(value)))
        edges.setdefault(b, []).append((a, float(value)))
    return edges


def distances(edges, sources):
    """Resistance of the least-resistive path from any of `sources` to every node of the net."""
    found = {}
    queue = [(0.0, node) for node in sources]
    heapq.heapify(queue)
    while queue:
        ohm, node = heapq.heappop(queue)
        if node in found:
            continue
        found[node] = ohm
        for neighbour, value in edges.get(node, []):
            if neighbour not in found:
                heapq.heappush(queue, (ohm + value, neighbour))
    return found


def probe_points(lines, branch):
    """{probe: (node, ohm from the taper's output)} for one branch.

    The taper's output is the last taper's drain nearest the stage, and near and far are the stage
    fingers of least and most path resistance from the last taper's drains.
    """
    gate, output, taper_gate = BRANCHES[branch]
    stage = {"pfet": [], "nfet": []}
    drains, taper_gates = [], []
    for line in lines:
        if line[:1].upper() != "X":
            continue
        nodes, model = device(line)
        if len(nodes) != 4:
            continue
        kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
        if kind is None:
            continue
        drain, control, source, _ = nodes
        if net(control) == gate and output in (net(drain), net(source)):
            stage[kind].append(control)
        if net(control) == taper_gate:
            drains += [node for node in (drain, source) if net(node) == gate]
            taper_gates.append(control)
    if not stage["pfet"] or not stage["nfet"] or not drains:
        raise SystemExit(f"branch {branch}: no stage fingers or last taper found")

    edges = graph(lines, gate)
    if not edges:
        points = {probe: (gate, 0.0) for probe in PROBES}
        points["taper_gate"] = (taper_gate, 0.0)
        return points
    from_taper = distances(edges, set(drains))
    from_stage = distances(edges, set(stage["pfet"] + stage["nfet"]))
    points = {"taper": (min(drains, key=lambda node: from_stage[node]), 0.0)}
    for kind, fingers in stage.items():
        points[f"{kind}_near"] = min(((node, from_taper[node]) for node in fingers), key=lambda pair: pair[1])
        points[f"{kind}_far"] = max(((node, from_taper[node]) for node in fingers), key=lambda pair: pair[1])

    # the taper's own gate, at the finger farthest from the taper before it
    edges = graph(lines, taper_gate)
    if edges:
        before = [node for line in lines if line[:1].upper() == "X"
                  for node in device(line)[0][0:3:2] if net(node) == taper_gate]
        from_before = distances(edges, set(before))
        points["taper_gate"] = max(((node, from_before.get(node, 0.0)) for node in taper_gates),
                                   key=lambda pair: pair[1])
    else:
        points["taper_gate"] = (taper_gate, 0.0)
    return points


def probed(lines, points):
    """The netlist with a named probe node on each point, each hung on a short."""
    extra = []
    for branch, table in points.items():
        for probe, (node, _) in table.items():
            extra.append(f"Rprobe_{branch}_{probe} {node} probe_{branch}_{probe} {SHORT_OHM:g}")
    end = max(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[:end] + extra + lines[end:]


def copy(source, target, group, points=None):
    with open(source) as handle:
        lines = read(handle.read())
    if group:
        lines = short(lines, GROUPS[group] if group != "all" else
                      sorted({net(line.split()[1]) for line in lines if line[:1].upper() == "R"}))
    points = points or {branch: probe_points(lines, branch) for branch in BRANCHES}
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write("\n".join(probed(lines, points)) + "\n")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="copies of the core's extraction for the wiring study")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--short", choices=[*GROUPS, "all"], help="short the resistors of this group")
    parser.add_argument("--probes-from", help="take the probe points from this unshorted extraction")
    args = parser.parse_args(argv)

    # a shorted copy keeps the probe points of the unshorted one, so both read the same places
    points = None
    if args.probes_from:
        with open(args.probes_from) as handle:
            lines = read(handle.read())
        points = {branch: probe_points(lines, branch) for branch in BRANCHES}
        if args.short:
            joined = set(GROUPS[args.short]) if args.short != "all" else None
            for table in points.values():
                for probe, (node, ohm) in table.items():
                    if joined is None or net(node) in joined:
                        table[probe] = (net(node), ohm)
    points = copy(args.source, args.target, args.short, points)
    for branch, table in points.items():
        for probe, (node, ohm) in table.items():
            print(f"{branch} {probe:10} {node} {ohm:.1f} ohm")


if __name__ == "__main__":
    sys.exit(main())
