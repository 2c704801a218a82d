"""Flattening of the lane's SPICE text into kit devices, for the operating-point checks."""

import argparse
import pathlib
import re
import sys

import numpy as np

from nyanza import measure, sim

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


def _stress(kind, v):
    """A device's stress waveform against its rating: Vce for an HBT, the widest spread
    between any two terminals for a MOS device."""
    if kind == "hbt":
        return v["c"] - v["e"], HBT_VCE_MAX
    stack = np.vstack(np.broadcast_arrays(v["d"], v["g"], v["s"], v["b"]))
    return stack.max(axis=0) - stack.min(axis=0), LV_MAX if kind == "lv" else HV_MAX


def soa_violations(devices, voltage):
    """Devices beyond their rated voltages. voltage(net) gives a net's voltage, one value or a
    waveform; a device's figure is its worst over the waveform."""
    bad = []
    for path, kind, terms in devices:
        v = {t: np.atleast_1d(np.asarray(voltage(n), float)) for t, n in terms.items()}
        stress, limit = _stress(kind, v)
        worst = float(np.max(stress))
        if worst > limit:
            bad.append((path, kind, worst, limit))
    return bad


def longest_excess(time, excess):
    """Longest stretch of time over which excess stays above zero, with the crossings
    interpolated between samples and a stretch at either end cut by the record."""
    above = excess > 0
    longest = 0.0
    index = 0
    last = len(time) - 1
    while index <= last:
        if not above[index]:
            index += 1
            continue
        end = index
        while end < last and above[end + 1]:
            end += 1
        start_time = time[index]
        if index > 0:
            start_time = time[index - 1] + (time[index] - time[index - 1]) * (
                -excess[index - 1] / (excess[index] - excess[index - 1]))
        end_time = time[end]
        if end < last:
            end_time = time[end] + (time[end + 1] - time[end]) * (
                excess[end] / (excess[end] - excess[end + 1]))
        longest = max(longest, float(end_time - start_time))
        index = end + 1
    return longest


def block_of(path, depth):
    """The instance path of a device's block: its first depth instances, or its own cell where
    the device sits higher up."""
    parts = path.split(".")
    return ".".join(parts[:min(depth, len(parts) - 1)]) or "(top)"


def soa_by_block(devices, records, window, depth=2):
    """Devices beyond their rated voltages inside the window, grouped by block.
    records holds "time" and "v(net)" waveforms on it; the ground net is "0".
    Returns {block: (devices beyond rating, largest stress in V, longest time beyond rating in s)}
    for every block with a device beyond its rating."""
    time = np.asarray(records["time"], float)
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples inside the window")
    time = time[inside]
    blocks = {}
    for path, kind, terms in devices:
        v = {}
        for terminal, net in terms.items():
            if net == "0":
                v[terminal] = np.zeros(time.size)
                continue
            key = f"v({net})"
            if key not in records:
                raise ValueError(f"no voltage record for net {net} of {path}")
            v[terminal] = np.asarray(records[key], float)[inside]
        stress, limit = _stress(kind, v)
        worst = float(np.max(stress))
        if worst <= limit:
            continue
        block = block_of(path, depth)
        count, largest, longest = blocks.get(block, (0, 0.0, 0.0))
        blocks[block] = (count + 1, max(largest, worst),
                         max(longest, longest_excess(time, stress - limit)))
    return blocks


BENCH_GROUP = 200


def read_soa_records(folder, count=None, time=None):
    """Voltage records soa0.txt to soa{count-1}.txt of a run folder (every one there when count is
    None) in one dict with their time, each on the same time axis as the first or as time."""
    folder = pathlib.Path(folder)
    if count is None:
        count = len(list(folder.glob("soa*.txt")))
    if count == 0:
        raise ValueError(f"{folder}: no SOA records")
    records = {} if time is None else {"time": time}
    for index in range(count):
        part = measure.read_wrdata(folder / f"soa{index}.txt")
        if "time" in records and not np.array_equal(part["time"], records["time"]):
            raise ValueError(f"soa{index}.txt is not on the run's time axis")
        records.update(part)
    return records


def bench_soa(bench, corner, folder, stop, window, depth=1, step=2e-12):
    """A block bench's circuit in one transient to stop, without its own control block, with every
    device net recorded; soa_by_block of its devices over the window."""
    body = pathlib.Path(bench).read_text().partition(".control")[0]
    cells = [sim.leaf_netlist()]
    for line in logical_lines(body):
        words = line.split()
        if words[0].lower() == ".include" and words[1].startswith("analog/"):
            cells.append((sim.ROOT / words[1]).read_text())
    devices = flatten(logical_lines(body), parse_subckts("\n".join(cells)))
    nets = sorted({net for _, _, terms in devices for net in terms.values() if net != "0"})
    groups = [nets[index:index + BENCH_GROUP] for index in range(0, len(nets), BENCH_GROUP)]
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"]
    control += [f"wrdata soa{index}.txt " + " ".join(f"v({net})" for net in group)
                for index, group in enumerate(groups)]
    control += [".endc", ".end"]
    sim.run_bench(body + "\n".join(control) + "\n", folder, "soa", corner)
    return soa_by_block(devices, read_soa_records(folder, len(groups)), window, depth)


def lane_record_soa(folder, corner, window, depth=2):
    """soa_by_block over a lane run's SOA records (soa0.txt, soa1.txt, ... in its folder), with the
    lane's devices from the present netlist at that corner."""
    # power_up reads the lane's netlist through this module
    from nyanza import power_up
    from nyanza.corner import Corner

    devices, _ = power_up.lane_devices(Corner.standalone(corner, folder))
    return soa_by_block(devices, read_soa_records(folder), window, depth)


def main(argv=None):
    parser = argparse.ArgumentParser(description="devices beyond their ratings in a block bench, by block")
    parser.add_argument("bench", help="a block bench, or with --lane a lane run's folder")
    parser.add_argument("--lane", action="store_true", help="count over the SOA records of a lane run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop", type=float, default=20e-9)
    parser.add_argument("--window", type=float, nargs=2, default=(10e-9, 20e-9))
    parser.add_argument("--depth", type=int, default=1)
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    bench = pathlib.Path(args.bench)
    out = pathlib.Path(args.out or sim.ROOT / "build" / "soa" / bench.stem / args.corner)
    try:
        if args.lane:
            blocks = lane_record_soa(bench, args.corner, args.window, args.depth)
        else:
            blocks = bench_soa(bench, args.corner, out, args.stop, args.window, args.depth)
    except (sim.SimError, ValueError, OSError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"blocks_beyond_rating = {len(blocks)}")
    for block, (count, largest, longest) in sorted(blocks.items()):
        print(f"{block}: {count} devices beyond rating, largest {largest:.3f} V, "
              f"longest beyond rating {1e12 * longest:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
