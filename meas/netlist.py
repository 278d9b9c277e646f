import os
import re
import subprocess

from meas import MeasureError

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def logical_lines(text):
    """Lines of a SPICE text with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance(line):
    """(name, nodes, model, params) of an x line."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
    if len(plain) < 3:
        raise MeasureError(f"cannot read the instance {line!r}")
    return plain[0].lower(), [node.lower() for node in plain[1:-1]], plain[-1].lower(), params


def subcircuits(text):
    """{name: (ports, [instances])} of every .subckt in `text`."""
    found, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            words = [part for part in line.split()[1:] if "=" not in part]
            current = words[0].lower()
            found[current] = ([port.lower() for port in words[1:]], [])
        elif word == ".ends":
            current = None
        elif current and word.startswith("x"):
            found[current][1].append(instance(line))
    return found


def inline(path, dropped):
    """The deck at `path` with its .include files read in, less the .subckt blocks named in `dropped`."""
    out, skipping = [], False
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() in dropped:
            skipping = True
        if not skipping:
            if head == ".include":
                out.append(inline(os.path.join(os.path.dirname(path), words[1].strip("\"'")), dropped))
            else:
                out.append(line)
        if head == ".ends" and skipping:
            skipping = False
    return "\n".join(out)


def find_path(cells, top, target):
    """Instance names from subcircuit `top` down to the first instance of `target`, or None."""
    for name, _, model, _ in cells.get(top, ((), ()))[1]:
        if model == target:
            return [name]
        below = find_path(cells, model, target)
        if below:
            return [name, *below]
    return None


def supplied():
    """The header and cells that signoff gives a command testbench."""
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(variable):
            raise MeasureError(f"{variable} is not set: this testbench runs as a command testbench of signoff")
    return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def place(text, cells):
    """Where the core and the register sit under the deck's xdut, an outphase_tx or an outphase_rf,
    which holds no register."""
    top = [instance(line)[2] for line in logical_lines(text) if line.lower().startswith("xdut ")]
    if len(top) != 1 or top[0] not in ("outphase_tx", "outphase_rf"):
        raise MeasureError("the deck must instantiate outphase_tx or outphase_rf once as xdut")
    top = top[0]
    core = find_path(cells, top, "outphase_core")
    register = find_path(cells, top, "outphase_reg")
    if not core or (top == "outphase_tx" and not register):
        raise MeasureError(f"{top} holds no outphase_core or no outphase_reg")
    model = top
    for step in core[:-1]:
        model = [kind for name, _, kind, _ in cells[model][1] if name == step][0]
    nodes = [nodes for name, nodes, _, _ in cells[model][1] if name == core[-1]][0]
    return {"core": ".".join(["xdut", *core]), "reg": ".".join(["xdut", *register]) if register else None,
            "parent": ".".join(["xdut", *core[:-1]]), "ports": dict(zip(cells["outphase_core"][0], nodes))}


def driver_net(cells, core, branch, net):
    """A driver's inner net, as the driver schematic or the extracted core names it."""
    members = cells["outphase_core"][1]
    if any(name == f"xdrv{branch}" and model == "outphase_drv" for name, _, model, _ in members):
        return f"{core}.xdrv{branch}.{net}"
    return f"{core}.xdrv{branch}_{net}"


def fill(text, cells, names=None):
    """The deck with <reg>, <enable_a>, <driver_a.g> and the given names filled in for this netlist."""
    where = place(text, cells)
    names = {**({"reg": where["reg"]} if where["reg"] else {}), **(names or {})}
    for branch in ("a", "b"):
        names[f"enable_{branch}"] = f"{where['parent']}.{where['ports'][f'en_{branch}']}"
    for branch, net in set(re.findall(r"<driver_([ab])\.(\w+)>", text)):
        names[f"driver_{branch}.{net}"] = driver_net(cells, where["core"], branch, net)
    for key, value in names.items():
        text = text.replace(f"<{key}>", value)
    left = re.findall(r"<[\w.]+>", text)
    if left:
        raise MeasureError(f"the deck names {', '.join(sorted(set(left)))}, which this netlist does not give")
    return text


def compose(deck, header, netlist):
    """A deck that reads signoff's header and cells, with the project's own levels read in."""
    cells_text = open(netlist, encoding="utf-8").read()
    supplied = set(subcircuits(cells_text))
    body = inline(deck, supplied)
    title, _, rest = body.partition("\n")
    text = f"{title}\n.include {header}\n.include {netlist}\n{rest}\n"
    return text, {**subcircuits(cells_text), **subcircuits(body)}


def simulate(text, folder, name, log="run.log"):
    """Run ngspice on `text` in `folder`; its log is `log` there, and an error in it fails."""
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, f"{name}.sp"), "w", encoding="utf-8") as handle:
        handle.write(text)
    with open(os.path.join(folder, log), "w", encoding="utf-8") as handle:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    logged = open(os.path.join(folder, log), encoding="utf-8", errors="replace").read()
    errors = re.findall(r"(?im)^.*\berror\b.*$", logged)
    if done.returncode != 0 or errors:
        raise MeasureError(f"ngspice failed on {name}.sp (exit {done.returncode}): "
                           f"{errors[0] if errors else 'see ' + log}")
    return logged
