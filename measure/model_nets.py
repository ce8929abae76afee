# ----------------------------------------------------------------------------
# model_nets.py : the buffer's nets X, mirror and zg, from their devices alone
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

from measure.data import MeasureError, read_table
from measure.model_spice import DECKS, compose, environment_file, printed, run
from model import fit

GROUND    = "avss"
OUTPUT    = ("out", "inn")
FOLLOWER  = "zc"
RESISTORS = ("rppd", "rsil", "rhigh")
GROUPS    = ("ground", "out", "tail", "own")
LEVELS    = 7

# Sum of the groups against the net's own current
CLOSURE = 0.01


@dataclass(frozen=True)
class Device:
    line: str
    model: str
    nodes: tuple


# ================================================================== netlist

def buffer_devices(text):
    """Elements of subcircuit buffer in a netlist, each with its model and nodes."""
    block = re.search(r"(?ims)^\.subckt\s+buffer\b.*?^\.ends\b", text)
    if block is None:
        raise MeasureError("the netlist holds no subcircuit buffer")
    lines = []
    for line in block[0].splitlines()[1:-1]:
        line = line.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the buffer begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    devices = []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            names = [index for index, word in enumerate(words) if index > 0 and "=" not in word]
            if len(names) < 3:
                raise MeasureError(f"the buffer's element {words[0]} has no nodes and model")
            devices.append(Device(line, words[names[-1]].lower(), tuple(words[1:names[-1]])))
        elif kind in "cr":
            if len(words) < 4:
                raise MeasureError(f"the buffer's element {words[0]} has fewer than two nodes and a value")
            devices.append(Device(line, kind, tuple(words[1:3])))
        else:
            raise MeasureError(f"the buffer holds an element of unknown kind: {words[0]}")
    if not devices:
        raise MeasureError("the buffer holds no device")
    return devices


def is_nmos(device):
    return re.fullmatch(r"sg13_(hv|lv)_nmos", device.model) is not None and len(device.nodes) == 4


def joined(devices, net):
    """The net and every net that a resistor joins to it."""
    group = {net}
    grown = True
    while grown:
        grown = False
        for device in devices:
            if device.model in RESISTORS:
                ends = set(device.nodes[:2])
                if ends & group and not ends <= group:
                    group |= ends
                    grown = True
    return group


def mirror_net(devices):
    """The gate of the NMOS from X to AVSS that is also the gate of a diode-connected NMOS."""
    nmos = [device for device in devices if is_nmos(device)]
    pulling = {device.nodes[1] for device in nmos if {device.nodes[0], device.nodes[2]} == {"x", GROUND}}
    diodes = {device.nodes[1] for device in nmos
              if {device.nodes[0], device.nodes[2]} == {device.nodes[1], GROUND}}
    found = pulling & diodes
    if len(found) != 1:
        raise MeasureError(f"the buffer holds {len(found)} mirror gates under X, not one")
    return found.pop()


def diode_devices(devices, gate):
    found = [device for device in devices if is_nmos(device) and device.nodes[1] == gate
             and {device.nodes[0], device.nodes[2]} == {gate, GROUND}]
    if not found:
        raise MeasureError(f"no diode-connected NMOS on {gate}")
    return found


def replica_devices(devices, gate="zg"):
    """The replica's diode stack: the diode-connected NMOS on gate and the diodes under it to AVSS."""
    nmos = [device for device in devices if is_nmos(device)]
    upper = [device for device in nmos if device.nodes[1] == gate and gate in (device.nodes[0], device.nodes[2])]
    lower_nets = {({device.nodes[0], device.nodes[2]} - {gate}).pop() for device in upper
                  if len({device.nodes[0], device.nodes[2]}) == 2}
    if not upper or len(lower_nets) != 1 or GROUND in lower_nets:
        raise MeasureError(f"the buffer holds no single diode on {gate} above another net")
    (middle,) = lower_nets
    lower = [device for device in nmos if device.nodes[1] == middle
             and {device.nodes[0], device.nodes[2]} == {middle, GROUND}]
    if not lower:
        raise MeasureError(f"no diode-connected NMOS from {middle} to AVSS under {gate}")
    return [*upper, *lower]


def on_net(devices, net):
    found = [device for device in devices if net in device.nodes]
    if not found:
        raise MeasureError(f"no device on net {net}")
    return found


def group_of(net, tail_group):
    if net in OUTPUT:
        return "out"
    if net in tail_group:
        return "tail"
    if net == FOLLOWER:
        return "own"
    return "ground"


# ================================================================== mirror

LEAKAGE_FLOOR = 1e-12

def diode_sweep(folder, diodes, gate, deck):
    """Current against voltage of diode-connected devices alone, from a DC sweep of their gate."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"vgate  {gate}  0  0", f"vground  {GROUND}  0  0", *[device.line for device in diodes]]
    (folder / "diode.inc").write_text("* Generated by measure/model_nets.py from the netlist\n"
                                      + "\n".join(lines) + "\n")
    run(compose(DECKS / f"{deck}.sp", folder), folder, deck)
    table = read_table(folder / f"{deck}.txt", ["v-sweep", "i_diode"])
    order = np.argsort(table["v-sweep"])
    voltage, current = table["v-sweep"][order], table["i_diode"][order]

    # Below the junctions' leakage the simulator's current is noise, which
    # at -40 C can fall by a few fA between steps
    conducting = current > LEAKAGE_FLOOR
    if np.count_nonzero(conducting) < 10:
        raise MeasureError(f"the diodes on {gate} never conduct above {LEAKAGE_FLOOR:g} A")
    first = int(np.argmax(conducting))
    voltage, current = voltage[first:], current[first:]
    if np.any(np.diff(current) <= 0):
        raise MeasureError(f"the current of the diodes on {gate} does not rise with their voltage")
    return voltage, current


def mirror_law(folder, diodes, gate, currents, thermal):
    """EKV law of the mirror's diode alone, fitted at two currents; and its voltage at the first."""
    voltage, current = diode_sweep(folder, diodes, gate, "mirror")
    points = []
    for target in currents:
        if not current[0] < target < current[-1]:
            raise MeasureError(f"the mirror's diode never carries {target * 1e6:.3g} uA")
        at = float(np.interp(np.log(target), np.log(np.maximum(current, 1e-18)), voltage))
        points.append((at, target, float(np.interp(at, voltage, np.gradient(current, voltage)))))
    return (*fit.ekv_fit(points[0], points[1], thermal), points[0][0])


def replica_law(folder, stack, gate, levels, thermal):
    """EKV law of the replica's diode stack alone, through its points at the nominal and boosted zg.

    Two stacked diodes follow one EKV curve with a slope factor near twice
    a device's, so the search runs up to 6.
    """
    voltage, current = diode_sweep(folder, stack, gate, "replica")
    points = []
    for level in levels:
        if not voltage[0] < level < voltage[-1]:
            raise MeasureError(f"the replica's sweep does not reach {level:.3g} V")
        points.append((level, float(np.interp(level, voltage, current)),
                       float(np.interp(level, voltage, np.gradient(current, voltage)))))
    _, threshold, slope = fit.ekv_fit(points[0], points[1], thermal, slopes=np.linspace(1.0, 6.0, 501))
    return threshold, slope


# ============================================================= capacitances

def level_lines(net, devices, rest, riding, tail_group):
    """Sources of the net alone: its own with the sweep's level, and one on every other net.

    Nets in riding keep their rest distance to the swept net. A net that
    touches only capacitors may sit at any level, so it sits at 0 V.
    """
    terminals = {node for device in devices if device.model not in ("c", "r") for node in device.nodes}
    levels = {**{node: rest["tail"] for node in tail_group}, **rest}
    lines = [f"vnet  {net}  0  dc {{level}}  ac 1"]
    for node in sorted({node for device in devices for node in device.nodes} - {net, "0"}):
        if node in riding:
            level = f"{{level + {levels[node] - levels[net]:.6f}}}"
        elif node in levels:
            level = f"{levels[node]:.6f}"
        elif node in terminals:
            raise MeasureError(f"no rest level for net {node} of a device on {net}")
        else:
            level = "0"
        lines.append(f"v_{node}  {node}  sense_{group_of(node, tail_group)}  {level}")
    return lines


def net_capacitance(folder, devices, net, rest, riding, tail_group, top):
    """Mean capacitance of a net to each group of the others, over levels from 0 to top."""
    if top <= 0:
        raise MeasureError(f"the level range of {net} is not positive")
    folder.mkdir(parents=True, exist_ok=True)
    found = on_net(devices, net)
    (folder / "devices.inc").write_text("* Generated by measure/model_nets.py from the netlist\n"
                                        + "\n".join(device.line for device in found) + "\n")
    (folder / "levels.inc").write_text("* Generated by measure/model_nets.py\n"
                                       + "\n".join(level_lines(net, found, rest, riding, tail_group)) + "\n")

    levels = np.linspace(0.0, top, LEVELS)
    names = ["c_total", *(f"c_{group}" for group in GROUPS)]
    rows = []
    for index, level in enumerate(levels):
        output = run(compose(DECKS / "node.sp", folder, {"level": f"{level:.6f}"}), folder, f"node{index}")
        values = printed(output, names)
        parts = sum(values[f"c_{group}"] for group in GROUPS)
        if values["c_total"] <= 0 or abs(parts - values["c_total"]) > CLOSURE * values["c_total"]:
            raise MeasureError(f"{net} at {level:.3g} V: the groups take {parts:.4g} F of {values['c_total']:.4g} F")
        rows.append([values[name] for name in names])
    rows = np.array(rows)
    return {name: float(np.trapezoid(rows[:, column], levels) / top) for column, name in enumerate(names)}
