"""Flattening of the lane's SPICE text into kit devices, for the operating-point checks."""

import re

import numpy as np

# kit devices and the terminals that their rated voltages apply to
KIT_DEVICES = {
    "npn13g2": ("hbt", ("c", "b", "e", "bn")),
    "npn13g2l": ("hbt", ("c", "b", "e", "bn")),
    "npn13g2v": ("hbt", ("c", "b", "e", "bn")),
    "sg13_lv_nmos": ("lv", ("d", "g", "s", "b")),
    "sg13_lv_pmos": ("lv", ("d", "g", "s", "b")),
    "sg13_hv_nmos": ("hv", ("d", "g", "s", "b")),
    "sg13_hv_pmos": ("hv", ("d", "g", "s", "b")),
}

# rated voltages
HBT_VCE_MAX = 1.6
LV_MAX = 1.32
HV_MAX = 3.0


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """{name: (ports, body lines)} for every .subckt in the text."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w and w.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise ValueError("'.ends' without '.subckt'")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise ValueError(f"subckt {current[0]} has no '.ends'")
    return subckts


def _instance(line):
    """(name, nodes, subckt) of an X line, parameters dropped."""
    words = [w for w in re.split(r"\s+", line) if w]
    plain = []
    for word in words:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word.lower())
    return plain[0], plain[1:-1], plain[-1]


def flatten(top_lines, subckts, prefix="", nets=None):
    """Kit devices below the given lines as (path, kind, {terminal: net})."""
    nets = nets or {}
    devices = []
    for line in top_lines:
        if not line.lower().startswith("x"):
            continue
        name, nodes, cell = _instance(line)
        mapped = [_net(node, prefix, nets) for node in nodes]
        path = prefix + name
        if cell in KIT_DEVICES:
            kind, terminals = KIT_DEVICES[cell]
            if len(mapped) != len(terminals):
                raise ValueError(f"{path}: {cell} takes {len(terminals)} nodes, got {len(mapped)}")
            devices.append((path, kind, dict(zip(terminals, mapped))))
        elif cell in subckts:
            ports, body = subckts[cell]
            if len(ports) != len(mapped):
                raise ValueError(f"{path}: {cell} has {len(ports)} ports, got {len(mapped)} nodes")
            devices += flatten(body, subckts, path + ".", dict(zip(ports, mapped)))
    return devices


def leaf_nets(top_lines, subckts, prefix="", nets=None):
    """Every net that a kit cell below the given lines touches (devices, resistors, capacitors)."""
    nets = nets or {}
    found = set()
    for line in top_lines:
        if not line.lower().startswith("x"):
            continue
        name, nodes, cell = _instance(line)
        mapped = [_net(node, prefix, nets) for node in nodes]
        if cell in subckts:
            ports, body = subckts[cell]
            if len(ports) != len(mapped):
                raise ValueError(f"{prefix + name}: {cell} has {len(ports)} ports, got {len(mapped)} nodes")
            found |= leaf_nets(body, subckts, prefix + name + ".", dict(zip(ports, mapped)))
        else:
            found.update(mapped)
    return found


def _net(node, prefix, nets):
    if node in nets:
        return nets[node]
    if node in ("0", "gnd"):
        return "0"
    return prefix + node


def soa_violations(devices, voltage):
    """Devices beyond their rated voltages. voltage(net) gives a net's voltage, one value or a
    waveform; a device's figure is its worst over the waveform."""
    bad = []
    for path, kind, terms in devices:
        v = {t: np.atleast_1d(np.asarray(voltage(n), float)) for t, n in terms.items()}
        if kind == "hbt":
            worst = float(np.max(v["c"] - v["e"]))
            limit = HBT_VCE_MAX
        else:
            stack = np.vstack(np.broadcast_arrays(v["d"], v["g"], v["s"], v["b"]))
            worst = float(np.max(stack.max(axis=0) - stack.min(axis=0)))
            limit = LV_MAX if kind == "lv" else HV_MAX
        if worst > limit:
            bad.append((path, kind, worst, limit))
    return bad
