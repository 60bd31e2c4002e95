# ============================================================================
# reduce_extraction.py    the project's extraction of lna_core, for simulation
# ============================================================================
"""Reduce Magic's extraction of lna_core to fewer fingers and a sparse resistor network.

Usage: python3 layout/reduce_extraction.py FULL.spice OUT.spice

FULL.spice is the netlist that `signoff extract` writes with parasitics
"rc": one device a finger, and Magic's resistance network already reduced
to device terminals and capacitor nodes, which leaves dense meshes on the
nets that many fingers share (vss, vcas).

Fingers that share a node (a column of M1 under M2, bank switch fingers on
one bulk strip) form a column. Columns of one kind, with the same devices,
sizes and nets, are joined into at most four groups, each of the columns
nearest to one another in resistance, summed over their nets. In each
group the terminals of one device's position are merged into one node, so
that the fingers of a group become one device with m equal to their count.
Each net's network is then reduced exactly to its terminals (the port,
merged nodes, capacitor nodes) by eliminating its inner nodes, so that the
resistance between every two groups, and between the two halves, is kept
with its value. Capacitance between nets is kept; capacitance inside a
merged node is dropped and its sum printed.
"""

import collections
import dataclasses
import math
import pathlib
import re
import sys

import numpy

# Four groups a kind of column leave the LNA gain within a few thousandths
# of a dB of signoff's full netlist; each group more costs matrix fill-in.
PIECES = 4
SMALLEST_SIEMENS = 1e-9          # a conductance below this between two terminals is left out
SWAPS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class ExtractionError(ValueError):
    pass


@dataclasses.dataclass
class Element:
    name: str
    nodes: list
    rest: list          # model and parameters of a device; the value of a resistor or capacitor


@dataclasses.dataclass
class Netlist:
    title: list
    cell: str
    ports: list
    devices: list
    resistors: list
    capacitors: list


# ----------------------------------------------------------------------------
# Reading and writing
# ----------------------------------------------------------------------------

def value(text, line):
    try:
        number = float(text)
    except ValueError:
        raise ExtractionError(f"not a value: {line}") from None
    if not math.isfinite(number) or number < 0:
        raise ExtractionError(f"not a value: {line}")
    return number


def read(text):
    """The one subcircuit of an extracted netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    netlist, ended = None, False
    title = []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head.startswith("*"):
            if netlist is None:
                title.append(line)
            continue
        if head == ".subckt":
            if netlist is not None or len(words) < 3:
                raise ExtractionError(f"expected one .subckt with ports: {line}")
            netlist = Netlist(title, words[1], words[2:], [], [], [])
            continue
        if netlist is None or ended:
            raise ExtractionError(f"line outside the subcircuit: {line}")
        if head == ".ends":
            ended = True
        elif head[0] == "x":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 3:
                raise ExtractionError(f"device with fewer than two terminals: {line}")
            model = plain[-1]
            netlist.devices.append(Element(words[0], plain[:-1], [model] + [w for w in words[1:] if "=" in w]))
        elif head[0] in "rc":
            if len(words) != 4:
                raise ExtractionError(f"expected name, two nodes and a value: {line}")
            element = Element(words[0], words[1:3], [value(words[3], line)])
            (netlist.resistors if head[0] == "r" else netlist.capacitors).append(element)
        else:
            raise ExtractionError(f"unexpected line: {line}")
    if netlist is None or not ended:
        raise ExtractionError("no complete .subckt in the netlist")
    if not netlist.devices:
        raise ExtractionError(f"subcircuit {netlist.cell} holds no device")
    return netlist


def write(netlist, notes):
    lines = list(netlist.title) + [f"* {note}" for note in notes]
    lines.append(f".subckt {netlist.cell} {' '.join(netlist.ports)}")
    for device in netlist.devices:
        lines.append(" ".join([device.name] + device.nodes + device.rest))
    for element in netlist.resistors + netlist.capacitors:
        lines.append(f"{element.name} {element.nodes[0]} {element.nodes[1]} {element.rest[0]:.8g}")
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Devices and columns
# ----------------------------------------------------------------------------

def net_of(node):
    """Magic names the pieces of a net NET__..."""
    return node.split("__")[0]


def canonical(device):
    """A transistor with its drain on the net whose name sorts first (source and drain are symmetric)."""
    if "fet" in device.rest[0] and len(device.nodes) == 4 and net_of(device.nodes[0]) > net_of(device.nodes[2]):
        device.nodes[0], device.nodes[2] = device.nodes[2], device.nodes[0]
        swapped = []
        for word in device.rest[1:]:
            key, _, number = word.partition("=")
            swapped.append(f"{SWAPS.get(key.lower(), key)}={number}")
        device.rest = [device.rest[0]] + sorted(swapped)
    else:
        device.rest = [device.rest[0]] + sorted(device.rest[1:])
    return device


def signature(device):
    """Model, nets in terminal order and sizes: devices of one signature on the same nodes are parallel."""
    return (device.rest[0], tuple(net_of(node) for node in device.nodes), tuple(device.rest[1:]))


class Sets:
    """Disjoint sets of hashable items."""

    def __init__(self):
        self.parent = {}

    def find(self, item):
        parent = self.parent
        while parent.setdefault(item, item) != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


def columns(netlist):
    """Devices joined by a shared node, as lists of device indices."""
    sets = Sets()
    find = sets.find
    for index, device in enumerate(netlist.devices):
        for node in device.nodes:
            if node not in netlist.ports:
                sets.join(("node", node), ("device", index))
    found = collections.defaultdict(list)
    for index in range(len(netlist.devices)):
        found[find(("device", index))].append(index)
    return list(found.values())


# ----------------------------------------------------------------------------
# Networks
# ----------------------------------------------------------------------------

def resistance_between(matrix, ground):
    """Effective resistance between every two nodes of a conductance matrix (a connected network)."""
    others = [i for i in range(len(matrix)) if i != ground]
    impedance = numpy.zeros_like(matrix)
    try:
        impedance[numpy.ix_(others, others)] = numpy.linalg.inv(matrix[numpy.ix_(others, others)])
    except numpy.linalg.LinAlgError:
        raise ExtractionError("a terminal does not reach the port") from None
    diagonal = numpy.diag(impedance)
    return diagonal[:, None] + diagonal[None, :] - 2 * impedance


def nearest_clusters(distance, pieces):
    """Groups of node indices, at most `pieces` of them, joined by average distance, nearest first."""
    clusters = [[i] for i in range(len(distance))]
    table = numpy.array(distance, dtype=float)
    numpy.fill_diagonal(table, numpy.inf)
    while len(clusters) > pieces:
        a, b = numpy.unravel_index(numpy.argmin(table), table.shape)
        a, b = min(a, b), max(a, b)
        size_a, size_b = len(clusters[a]), len(clusters[b])
        joined = (size_a * table[a] + size_b * table[b]) / (size_a + size_b)
        table[a], table[:, a] = joined, joined
        table[a, a] = numpy.inf
        table = numpy.delete(numpy.delete(table, b, axis=0), b, axis=1)
        clusters[a] += clusters.pop(b)
    return clusters


class Net:
    """One net's resistor network, reduced exactly to its terminals."""

    def __init__(self, name, resistors, terminals, port=True):
        self.name = name
        self.resistors = resistors
        for resistor in resistors:
            if net_of(resistor.nodes[0]) != net_of(resistor.nodes[1]):
                raise ExtractionError(f"resistor {resistor.name} joins two nets")
            if resistor.rest[0] <= 0:
                raise ExtractionError(f"resistor {resistor.name} is {resistor.rest[0]} ohm")
        nodes = sorted({node for r in resistors for node in r.nodes})
        if port and name not in nodes:
            raise ExtractionError(f"net {name} has no resistor at its port")
        # an inner net is reached from its own node, or any node
        self.root = name if name in nodes else nodes[0]
        outside = set(terminals) - set(nodes)
        if outside:
            raise ExtractionError(f"net {name}: {len(outside)} terminals lie off its resistor network, "
                                  f"such as {min(outside)}")
        index = {node: i for i, node in enumerate(nodes)}
        matrix = numpy.zeros((len(nodes), len(nodes)))
        for resistor in resistors:
            a, b = index[resistor.nodes[0]], index[resistor.nodes[1]]
            g = 1 / resistor.rest[0]
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
        self.nodes = nodes
        self.terminals = sorted(set(terminals) | {self.root})
        keep = [index[node] for node in self.terminals]
        drop = [index[node] for node in nodes if node not in set(self.terminals)]
        reduced = matrix[numpy.ix_(keep, keep)]
        if drop:
            coupling = matrix[numpy.ix_(drop, keep)]
            try:
                reduced = reduced - coupling.T @ numpy.linalg.solve(matrix[numpy.ix_(drop, drop)], coupling)
            except numpy.linalg.LinAlgError:
                raise ExtractionError(f"net {name}: a piece of its network reaches no terminal") from None
        self.matrix = reduced
        self.position = {node: i for i, node in enumerate(self.terminals)}
        self.distance = resistance_between(reduced, self.position[self.root])

    def merged(self, names):
        """Resistors between the terminals once they are renamed; a name shared by terminals merges them."""
        merged = sorted({names.get(node, node) for node in self.terminals})
        where = {name: i for i, name in enumerate(merged)}
        summing = numpy.zeros((len(merged), len(self.terminals)))
        for column, node in enumerate(self.terminals):
            summing[where[names.get(node, node)], column] = 1
        clustered = summing @ self.matrix @ summing.T
        resistors = []
        for a in range(len(merged)):
            for b in range(a + 1, len(merged)):
                g = -clustered[a, b]
                if g > SMALLEST_SIEMENS:
                    resistors.append(Element(f"R{self.name}_{len(resistors)}", [merged[a], merged[b]], [1 / g]))
                elif g < -SMALLEST_SIEMENS:
                    raise ExtractionError(f"net {self.name}: negative conductance between {merged[a]} and {merged[b]}")
        start = names.get(self.root, self.root)
        reach, stack = {start}, [start]
        links = collections.defaultdict(set)
        for resistor in resistors:
            links[resistor.nodes[0]].add(resistor.nodes[1])
            links[resistor.nodes[1]].add(resistor.nodes[0])
        while stack:
            for other in links[stack.pop()] - reach:
                reach.add(other)
                stack.append(other)
        if set(merged) - reach:
            raise ExtractionError(f"net {self.name}: {sorted(set(merged) - reach)[:3]} no longer reach its port")
        return resistors, len(merged)


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def reduce(text, pieces=PIECES):
    netlist = read(text)
    for device in netlist.devices:
        canonical(device)

    # every net's network, reduced to its terminals
    by_net = collections.defaultdict(list)
    for resistor in netlist.resistors:
        by_net[net_of(resistor.nodes[0])].append(resistor)
    terminals = collections.defaultdict(set)
    for element in netlist.devices + netlist.capacitors:
        for node in element.nodes:
            terminals[net_of(node)].add(node)
    nets = {name: Net(name, resistors, terminals[name], name in netlist.ports) for name, resistors in by_net.items()}
    for name, nodes in terminals.items():
        if name not in nets and nodes - {name}:
            raise ExtractionError(f"net {name} has pieces and no resistor")

    # columns of one kind, joined into groups of the nearest
    kinds = collections.defaultdict(list)
    for column in columns(netlist):
        kinds[tuple(sorted(signature(netlist.devices[i]) for i in column))].append(column)
    sets = Sets()
    find = sets.find

    for number, (kind, members) in enumerate(sorted(kinds.items())):
        # one terminal a net for each column: that of the first device, in signature order, on it
        first = []
        for column in members:
            spots = {}
            for index in sorted(column, key=lambda i: signature(netlist.devices[i])):
                for node in netlist.devices[index].nodes:
                    spots.setdefault(net_of(node), node)
            first.append(spots)
        shared = sorted(set.intersection(*(set(f) for f in first)) & set(nets))
        distance = numpy.zeros((len(members), len(members)))
        for name in shared:
            net = nets[name]
            spots = [net.position[f[name]] for f in first]
            part = net.distance[numpy.ix_(spots, spots)]
            scale = numpy.median(part[part > 0]) if (part > 0).any() else 1.0
            distance += part / scale
        for group, cluster in enumerate(nearest_clusters(distance, pieces)):
            for member in cluster:
                for index in members[member]:
                    for slot, node in enumerate(netlist.devices[index].nodes):
                        if node not in netlist.ports:
                            label = (number, group, signature(netlist.devices[index]), slot)
                            sets.join(("node", node), ("label", label))
    names, counters = {}, collections.Counter()
    for node in sorted(item[1] for item in sets.parent if item[0] == "node"):
        root = find(("node", node))
        if root not in names:
            net = net_of(node)
            names[root] = f"{net}__g{counters[net]}"
            counters[net] += 1
        names[node] = names[root]
    names = {node: name for node, name in names.items() if isinstance(node, str)}

    # parallel fingers become one device
    merged, order = {}, []
    for device in netlist.devices:
        device.nodes = [names.get(node, node) for node in device.nodes]
        key = (device.rest[0], tuple(device.nodes), tuple(device.rest[1:]))
        if key in merged:
            merged[key][1] += 1
        else:
            merged[key] = [device, 1]
            order.append(key)
    devices = []
    for key in order:
        device, count = merged[key]
        if any(word.lower().startswith("m=") for word in device.rest):
            raise ExtractionError(f"device {device.name} already carries m")
        if count > 1:
            device.rest = device.rest + [f"m={count}"]
        devices.append(device)
    notes = [f"reduced by layout/reduce_extraction.py: {len(netlist.devices)} devices became {len(devices)}, "
             f"columns of one kind joined into at most {pieces} groups"]
    netlist.devices = devices

    # each net's resistors between its renamed terminals
    resistors = []
    for name in sorted(nets):
        found, count = nets[name].merged(names)
        resistors += found
        if count < len(nets[name].nodes) or len(found) != len(nets[name].resistors):
            notes.append(f"{name}: {len(nets[name].resistors)} resistors among {len(nets[name].nodes)} nodes "
                         f"became {len(found)} among {count}")
    netlist.resistors = resistors

    kept, shorted = [], 0.0
    for capacitor in netlist.capacitors:
        capacitor.nodes = [names.get(node, node) for node in capacitor.nodes]
        if capacitor.nodes[0] == capacitor.nodes[1]:
            shorted += capacitor.rest[0]
        else:
            kept.append(capacitor)
    netlist.capacitors = kept
    notes.append(f"{shorted * 1e15:.3f} fF of capacitance inside merged nodes dropped")
    return write(netlist, notes), notes


def main(arguments):
    if len(arguments) != 2 or arguments[0] in ("-h", "--help"):
        print(__doc__.strip())
        return 0 if arguments[:1] in (["-h"], ["--help"]) else 2
    source, target = pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    try:
        text, notes = reduce(source.read_text())
    except (OSError, ExtractionError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
