#!/usr/bin/env python3

import json
import os
import re
import sys
from collections import Counter, deque

TOP = "haust_ctrl"
LIBRARY = "sky130_fd_sc_hd"
SUPPLY = {"VPWR": "VDDC", "VPB": "VDDC", "VGND": "VSS", "VNB": "VSS"}
SEQUENTIAL = re.compile(rf"{LIBRARY}__(df|dl|sdf|edf)")

PORTS = (["CLK", "PD"] + [f"A{i}" for i in range(4)] + ["WE", "SPD"]
         + [f"D{i}" for i in range(16)] + ["DONE_EV", "PGOOD", "WLEN"]
         + [f"AL{i}" for i in range(4)] + ["WEL", "FAST"]
         + [f"DL{i}" for i in range(16)] + ["READY", "VDDC", "VSS"])


def fail(message):
    sys.exit(f"ctrl_netlist: {message}")


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        fail("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.ref", LIBRARY, "spice", f"{LIBRARY}.spice")
    if not os.path.isfile(path):
        fail(f"no kit SPICE at {path}")
    return path


def read_subckts(path):
    """Pin order and text of every subcircuit in the kit's SPICE."""
    cells = {}
    lines = open(path).read().splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            body = [lines[index]]
            pins = words[2:]
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                body.append(lines[index])
                pins += lines[index][1:].split()
                index += 1
            while index < len(lines) and not lines[index].lower().startswith(".ends"):
                body.append(lines[index])
                index += 1
            if index == len(lines):
                fail(f"{words[1]} has no .ends in {path}")
            body.append(lines[index])
            cells[words[1]] = (pins, "\n".join(body))
        index += 1
    return cells


def device_lines(text):
    """(index, words) of each transistor line of a kit subcircuit."""
    lines = text.splitlines()
    return lines, [(index, line.split()) for index, line in enumerate(lines)
                   if line[:1] in "Xx" and len(line.split()) >= 6 and "fet_01v8" in line]


def micrometres(value, what):
    match = re.fullmatch(r"([0-9.eE+-]+)(u?)", value)
    if not match:
        fail(f"cannot read {what}={value}")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


# Diffusion past the gate on each side, as in the hand-written cells: a contacted end takes
# 0.29 um, a diffusion shared by two series devices half of that.
END = 0.29
SHARED = 0.145


def with_junctions(text, pins):
    """The kit subcircuit with ad, as, pd and ps on every transistor, from its width. A node
    between exactly two devices of one polarity is taken as a diffusion that they share."""
    lines, devices = device_lines(text)
    def polarity(words):
        return "p" if "pfet" in words[5] else "n"

    diffusions = Counter()
    for _, words in devices:
        diffusions[words[1], polarity(words)] += 1
        diffusions[words[3], polarity(words)] += 1
    for index, words in devices:
        if any(word.split("=")[0].lower() in ("ad", "as", "pd", "ps") for word in words):
            fail(f"{words[0]} already has junction areas")
        sizes = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if "w" not in sizes:
            fail(f"{words[0]} has no width")
        width = micrometres(sizes["w"], "w")

        def junction(node):
            shared = node not in pins and diffusions[node, polarity(words)] == 2
            length = SHARED if shared else END
            return width * length, 2 * width + 2 * length

        drain_area, drain_perimeter = junction(words[1])
        source_area, source_perimeter = junction(words[3])
        lines[index] += (f" ad={drain_area:.4g} as={source_area:.4g}"
                         f" pd={drain_perimeter:.4g} ps={source_perimeter:.4g}")
    return "\n".join(lines)


def storage_nodes(name, text, pins):
    """(node opposite to Q, node equal to Q) of a sequential kit cell's output latch."""
    _, devices = device_lines(text)

    def gates_on(node):
        return {words[2] for _, words in devices if node in (words[1], words[3])} - set(pins)

    opposite = gates_on("Q")
    if len(opposite) != 1:
        fail(f"{name}: Q is driven from {sorted(opposite)}, not from one inverter")
    opposite = opposite.pop()
    same = gates_on(opposite)
    if len(same) != 1:
        fail(f"{name}: {opposite} is driven from {sorted(same)}, not from one inverter")
    return opposite, same.pop()


def spice_name(name):
    """A[3] -> A3, and a flat name for anything SPICE would choke on."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    if match:
        return match.group(1) + match.group(2)
    if re.fullmatch(r"[A-Za-z_]\w*", name):
        return name
    return None


def net_names(module):
    names = {}

    # PORTS
    for port, info in module["ports"].items():
        bits = info["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, str):
                fail(f"port {port} bit {position} is tied to constant {bit}")
            name = port + (str(position) if len(bits) > 1 else "")
            if bit in names:
                fail(f"ports {names[bit]} and {name} share one net; an assign was not buffered")
            names[bit] = name

    # NAMED NETS
    for netname, info in sorted(module["netnames"].items()):
        if netname.startswith("$"):
            continue
        bits = info["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            name = spice_name(netname + (f"[{position}]" if len(bits) > 1 else ""))
            if name and name not in names.values():
                names[bit] = name
    return names


def main():
    if len(sys.argv) != 3:
        fail("usage: ctrl_netlist.py NETLIST.json OUT.spice")
    source, target = sys.argv[1:]
    try:
        design = json.load(open(source))
    except (OSError, ValueError) as error:
        fail(f"cannot read {source}: {error}")
    if TOP not in design.get("modules", {}):
        fail(f"no module {TOP} in {source}")
    module = design["modules"][TOP]
    kit = read_subckts(kit_spice())

    names = net_names(module)
    missing = set(PORTS) - set(names.values()) - {"VDDC", "VSS"}
    if missing:
        fail(f"ports missing from the netlist: {sorted(missing)}")

    def net(bit):
        if isinstance(bit, str):
            fail(f"constant {bit} on a cell pin; ties must come from a kit cell")
        return names.setdefault(bit, f"n{bit}")

    # INSTANCES
    instances = []
    drivers = {}
    readers = {}
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in kit:
            fail(f"cell {cell_name} of type {kind} is not in the kit SPICE")
        pins, _ = kit[kind]
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    fail(f"pin {pin} of {cell_name} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            else:
                fail(f"pin {pin} of {cell_name} ({kind}) is not connected")
        label = f"x{len(instances)}"
        instances.append((label, kind, nodes))

        for pin, bits in cell["connections"].items():
            direction = cell.get("port_directions", {}).get(pin)
            if direction is None:
                fail(f"{kind} has no port directions; read the Liberty before mapping")
            for bit in bits:
                if direction == "output":
                    drivers[net(bit)] = (label, kind)
                else:
                    readers.setdefault(net(bit), []).append((label, kind, pin))

    # CLK TO WLEN
    # Breadth-first from CLK through combinational cells only, so the path found never includes a
    # flip-flop's clock-to-Q.
    outputs = {label: [n for n, (l, _) in drivers.items() if l == label] for label, _, _ in instances}
    previous = {"CLK": None}
    queue = deque(["CLK"])
    while queue:
        node = queue.popleft()
        for label, kind, pin in readers.get(node, []):
            if SEQUENTIAL.match(kind):
                continue
            for out in outputs[label]:
                if out not in previous:
                    previous[out] = (node, label, kind, pin)
                    queue.append(out)
    if "WLEN" not in previous:
        fail("no combinational path from CLK to WLEN")
    path = []
    node = "WLEN"
    while previous[node]:
        source_node, label, kind, pin = previous[node]
        path.append(f"{kind} ({pin} -> {node})")
        node = source_node
    path.reverse()
    if len(path) > 2:
        fail(f"CLK to WLEN takes {len(path)} cells: {', '.join(path)}")

    # WRITE
    used = sorted({kind for _, kind, _ in instances})
    with open(target, "w") as out:
        out.write(f"* {TOP}: sky130_fd_sc_hd cells, written by flow/ctrl_netlist.py from {source}\n")
        out.write(f".subckt {TOP}")
        for start in range(0, len(PORTS), 16):
            out.write((" " if start == 0 else "\n+ ") + " ".join(PORTS[start:start + 16]))
        out.write("\n")
        for label, kind, nodes in instances:
            out.write(f"{label} {' '.join(nodes)} {kind}\n")

        # Every latch and flop starts with Q low, from .ic rather than the operating point. One
        # node a latch is set, the one opposite to Q; the other follows through the latch, and
        # ngspice pays for each set node in every iteration of the operating point.
        starts = []
        for label, kind, _ in instances:
            if SEQUENTIAL.match(kind):
                opposite, _ = storage_nodes(kind, kit[kind][1], kit[kind][0])
                starts.append(f"v({label}.{opposite})={{vdd}}")
        for start in range(0, len(starts), 4):
            out.write(".ic " + " ".join(starts[start:start + 4]) + "\n")
        out.write(f".ends {TOP}\n\n")
        for kind in used:
            out.write(with_junctions(kit[kind][1], kit[kind][0]) + "\n\n")

    counts = Counter(kind for _, kind, _ in instances)
    print(f"{TOP}: {len(instances)} cells")
    for kind, count in sorted(counts.items()):
        print(f"  {count:3d} {kind}")
    print("CLK to WLEN: " + " -> ".join(path))


if __name__ == "__main__":
    main()
