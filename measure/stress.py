# ----------------------------------------------------------------------------
# stress.py : gate voltages of every transistor over a transient
# ----------------------------------------------------------------------------

import re
import sys

import numpy as np

from measure.data import MeasureError, figure, run_folder

DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
KIND = re.compile(r"([np]mos)_psp")

# Rated |VGS| of sg13_hv MOS
LIMIT = 3.3

# A peak within 1 nV of the rating counts as at it, so that rounding in the
# subtraction of two node voltages never flags a device sitting on the rating.
MARGIN = 1e-9


# ==========================================================================
# Listing and raw file
# ==========================================================================

def mos_devices(listing):
    """(name, drain, gate, source, kind) of every PSP transistor in an expanded listing."""
    devices = []
    for line in listing.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        kind = KIND.search(match.group(6))
        if kind:
            name, drain, gate, source = match.group(1, 2, 3, 4)
            devices.append((name, drain, gate, source, kind.group(1)))
    if not devices:
        raise MeasureError("the listing holds no MOS transistor")
    return devices


def read_raw(text):
    """Time and node voltages, by node name, of a real ASCII raw file."""
    head, separator, body = text.partition("Values:\n")
    if not separator:
        raise MeasureError("raw file has no Values section")
    if not re.search(r"^Flags:\s*real\s*$", head, re.M):
        raise MeasureError("raw file is not real")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:\n", 1)[-1], re.M)
    declared = re.search(r"No\. Variables:\s*(\d+)", head)
    points = re.search(r"No\. Points:\s*(\d+)", head)
    if not names or not declared or not points:
        raise MeasureError("raw file header is incomplete")
    count = len(names)
    if count != int(declared.group(1)) or names[0] != "time":
        raise MeasureError(f"raw file lists {count} variables under {declared.group(1)}, time first")

    try:
        numbers = [float(line.split()[-1]) for line in body.splitlines() if line.strip()]
    except ValueError as error:
        raise MeasureError(f"raw file: {error}") from None
    if len(numbers) != count * int(points.group(1)):
        raise MeasureError(f"raw file holds {len(numbers)} values, not {count} x {points.group(1)}")
    values = np.array(numbers).reshape(-1, count)
    if not np.all(np.isfinite(values)):
        raise MeasureError("raw file holds a value that is not finite")

    t = values[:, 0]
    if len(t) < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("raw file time does not rise")
    nodes = {}
    for index, name in enumerate(names):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            nodes[match.group(1).lower()] = values[:, index]
    return t, nodes


# ==========================================================================
# Stress
# ==========================================================================

def weights(t):
    """Time that each sample stands for: half of each step beside it, and a whole step at either end."""
    step = np.diff(t)
    return np.concatenate(([step[0]], (step[:-1] + step[1:]) / 2, [step[-1]]))


def powered_down(nodes):
    """Samples at which EN lies below half of its high level."""
    if "en" not in nodes:
        raise MeasureError("v(en) is not in the raw file")
    enable = nodes["en"]
    high = float(np.max(enable))
    if high - float(np.min(enable)) < 0.5:
        raise MeasureError("EN never switches")
    return enable < high / 2


def stress(devices, t, nodes):
    """Peak |VGS| and |VGD| of every device, and its share of time above LIMIT in the run and in power-down."""
    zero = np.zeros(len(t))

    def voltage(node):
        node = node.lower()
        if node in ("0", "gnd"):
            return zero
        if node not in nodes:
            raise MeasureError(f"node {node} is not in the raw file")
        return nodes[node]

    weight = weights(t)
    down = powered_down(nodes)
    if not down.any():
        raise MeasureError("the run has no power-down")

    rows = []
    for name, drain, gate, source, kind in devices:
        vgs = np.abs(voltage(gate) - voltage(source))
        vgd = np.abs(voltage(gate) - voltage(drain))
        over = np.maximum(vgs, vgd) > LIMIT + MARGIN
        rows.append({
            "name":      name,
            "kind":      kind,
            "nets":      (drain, gate, source),
            "vgs":       float(np.max(vgs)),
            "vgd":       float(np.max(vgd)),
            "run":       float(np.sum(weight[over]) / np.sum(weight)),
            "powerdown": float(np.sum(weight[over & down]) / np.sum(weight[down])),
        })
    return rows


def worst_first(rows):
    """Devices above LIMIT, largest gate voltage first."""
    over = [row for row in rows if max(row["vgs"], row["vgd"]) > LIMIT + MARGIN]
    return sorted(over, key=lambda row: (-max(row["vgs"], row["vgd"]), row["name"]))


def short(path):
    """The last two names of a hierarchical net or device."""
    return ".".join(path.split(".")[-2:])


def describe(row):
    """One line on a device above LIMIT, named by its nets because extraction renumbers it."""
    device = short(row["name"].rsplit(".", 1)[0])
    drain, gate, source = (short(net) for net in row["nets"])
    return (f"{device} {row['kind']} (d {drain}, g {gate}, s {source}) "
            f"|VGS| {row['vgs']:.3f} V, |VGD| {row['vgd']:.3f} V, above {LIMIT} V for "
            f"{100 * row['run']:.1f}% of the run and {100 * row['powerdown']:.1f}% of power-down")


# ==========================================================================
# Main
# ==========================================================================

def main():
    folder = run_folder()
    for name in ("listing.txt", "stress.raw"):
        if not (folder / name).is_file():
            raise MeasureError(f"{name} is missing")
    devices = mos_devices((folder / "listing.txt").read_text())
    t, nodes = read_raw((folder / "stress.raw").read_text())
    rows = stress(devices, t, nodes)
    over = worst_first(rows)

    vgs = max(row["vgs"] for row in rows)
    vgd = max(row["vgd"] for row in rows)
    figure("vgs_max_v", vgs, 6)
    figure("vgd_max_v", vgd, 6)
    figure("gate_stress_max_v", max(vgs, vgd), 6)
    figure("stress_devices_over", len(over))
    print(f"note: {len(devices)} transistors over {1e6 * (t[-1] - t[0]):.1f} us")
    for row in over:
        print(f"note: {describe(row)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"stress: {error}")
