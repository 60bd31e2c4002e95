# ============================================================================
# reduce_extraction.py    the project's extraction of lna_core, for simulation
# ============================================================================
"""Reduce the resistor mesh of chosen nets in Magic's extraction of lna_core.

Usage: python3 layout/reduce_extraction.py FULL.spice OUT.spice [NET ...]

FULL.spice is the netlist that `signoff extract` writes with parasitics
"rc": Magic's resistance network, already reduced to device terminals and
capacitor nodes, so that the nets with many fingers (vss, vcas) become
dense meshes. For each named net (default vss and vcas) the nodes that no
device or capacitor touches are eliminated exactly, then the terminals are
merged by the device that they serve: each kind of device in each half of
the core (M1 and M2 of the p half, the bank switches, and so on) keeps at
most eight nodes, each joining the terminals nearest to one another in
resistance. The resistance between those nodes, and so the path between
the two halves, is kept exactly. Devices, the other nets' resistors and
every capacitor between nets are copied unchanged.
"""

import collections
import dataclasses
import math
import pathlib
import re
import sys

import numpy

NETS = ("vss", "vcas")
# One node a half left the LNA gain 0.04 dB above signoff's full netlist at
# ss_n40C_1v62 (the bulk mesh along each row is not equipotential); eight
# nodes a kind of device leave 0.004 dB.
PIECES = 8
SUPPLIES = ("vss", "vdd")
SMALLEST_SIEMENS = 1e-9          # a conductance below this between two merged nodes is left out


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
# Grouping
# ----------------------------------------------------------------------------

def net_of(node):
    """Magic names the pieces of a net NET__..."""
    return node.split("__")[0]


def kind(device, net):
    """The kind of a device seen from one net: the half of the core that its signal nets lie in (p, n,
    or both) and their names without the half, such as 'p:c,g,s' for a finger of M1 in the p half."""
    signals = sorted({net_of(node) for node in device.nodes} - {net} - set(SUPPLIES))
    halves = "".join(sorted({name[-1] for name in signals if re.search(r"_[pn]$", name)}))
    bases = sorted({re.sub(r"_[pn]$", "", name) for name in signals})
    return f"{halves}:{','.join(bases)}"


def groups(netlist, net):
    """Each terminal node of the net that a device touches, with its group: nodes that share a device
    kind, or a node, end in one group."""
    parent = {}

    def find(item):
        while parent.setdefault(item, item) != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for device in netlist.devices:
        label = kind(device, net)
        for node in device.nodes:
            if net_of(node) == net and node != net:
                parent[find(node)] = find(label)
    return {node: find(node) for node in parent if net_of(node) == net and not node.endswith(":") and ":" not in node}


# ----------------------------------------------------------------------------
# Reduction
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


def reduce_net(netlist, net, pieces=PIECES):
    """Reduce one net in place; return a line that says what was merged."""
    mine = [r for r in netlist.resistors if net_of(r.nodes[0]) == net or net_of(r.nodes[1]) == net]
    if not mine:
        raise ExtractionError(f"net {net} carries no resistor")
    for resistor in mine:
        if net_of(resistor.nodes[0]) != net_of(resistor.nodes[1]):
            raise ExtractionError(f"resistor {resistor.name} joins two nets")
        if resistor.rest[0] <= 0:
            raise ExtractionError(f"resistor {resistor.name} is {resistor.rest[0]} ohm")
    nodes = sorted({node for r in mine for node in r.nodes})
    index = {node: i for i, node in enumerate(nodes)}

    # conductance matrix of the net
    size = len(nodes)
    matrix = numpy.zeros((size, size))
    for resistor in mine:
        a, b = index[resistor.nodes[0]], index[resistor.nodes[1]]
        g = 1 / resistor.rest[0]
        matrix[a, a] += g
        matrix[b, b] += g
        matrix[a, b] -= g
        matrix[b, a] -= g

    # terminals: the port, nodes of devices and of capacitors
    grouped = groups(netlist, net)
    touched = {node for c in netlist.capacitors for node in c.nodes if net_of(node) == net}
    terminals = [node for node in nodes if node == net or node in grouped or node in touched]
    inner = [node for node in nodes if node not in set(terminals)]
    if net not in index:
        raise ExtractionError(f"net {net} has no resistor at its port")
    outside = (set(grouped) | touched) - set(nodes)
    if outside:
        raise ExtractionError(f"net {net}: {len(outside)} terminals lie off its resistor network, such as {min(outside)}")

    # inner nodes eliminated exactly (Schur complement)
    keep = [index[node] for node in terminals]
    drop = [index[node] for node in inner]
    reduced = matrix[numpy.ix_(keep, keep)]
    if drop:
        inner_matrix = matrix[numpy.ix_(drop, drop)]
        coupling = matrix[numpy.ix_(drop, keep)]
        try:
            reduced = reduced - coupling.T @ numpy.linalg.solve(inner_matrix, coupling)
        except numpy.linalg.LinAlgError:
            raise ExtractionError(f"net {net}: a piece of its network reaches no terminal") from None

    # terminals merged by group into at most `pieces` nodes each, the nearest first;
    # the port and capacitor-only nodes stay themselves
    names = {}
    distance = resistance_between(reduced, terminals.index(net))
    for label in sorted(set(grouped.values())):
        members = [i for i, node in enumerate(terminals) if grouped.get(node) == label]
        stem = f"{net}__{re.sub(r'[^a-z0-9]+', '_', label.lower()).strip('_') or 'own'}"
        for piece, cluster in enumerate(nearest_clusters(distance[numpy.ix_(members, members)], pieces)):
            for member in cluster:
                names[terminals[members[member]]] = stem if pieces == 1 else f"{stem}_{piece}"
    for node in terminals:
        names.setdefault(node, node)
    merged = sorted(set(names.values()))
    position = {name: i for i, name in enumerate(merged)}
    summing = numpy.zeros((len(merged), len(terminals)))
    for column, node in enumerate(terminals):
        summing[position[names[node]], column] = 1
    clustered = summing @ reduced @ summing.T

    resistors = []
    for a in range(len(merged)):
        for b in range(a + 1, len(merged)):
            g = -clustered[a, b]
            if g > SMALLEST_SIEMENS:
                resistors.append(Element(f"R{net}_{len(resistors)}", [merged[a], merged[b]], [1 / g]))
            elif g < -SMALLEST_SIEMENS:
                raise ExtractionError(f"net {net}: negative conductance {g} between {merged[a]} and {merged[b]}")

    # every node of the net still reaches the port
    reach, stack = {net}, [net]
    links = collections.defaultdict(set)
    for resistor in resistors:
        links[resistor.nodes[0]].add(resistor.nodes[1])
        links[resistor.nodes[1]].add(resistor.nodes[0])
    while stack:
        for other in links[stack.pop()] - reach:
            reach.add(other)
            stack.append(other)
    if set(merged) - reach:
        raise ExtractionError(f"net {net}: {sorted(set(merged) - reach)} no longer reach its port")

    # rename terminals in devices and capacitors; a capacitor left inside one node is dropped
    for device in netlist.devices:
        device.nodes = [names.get(node, node) for node in device.nodes]
    kept, shorted = [], 0.0
    for capacitor in netlist.capacitors:
        capacitor.nodes = [names.get(node, node) for node in capacitor.nodes]
        if capacitor.nodes[0] == capacitor.nodes[1]:
            shorted += capacitor.rest[0]
        else:
            kept.append(capacitor)
    netlist.capacitors = kept
    replaced = {id(r) for r in mine}
    netlist.resistors = [r for r in netlist.resistors if id(r) not in replaced] + resistors
    return (f"{net}: {len(mine)} resistors among {size} nodes became {len(resistors)} among {len(merged)} "
            f"({', '.join(merged)}); {shorted * 1e15:.3f} fF inside merged nodes dropped")


def reduce(text, nets=NETS, pieces=PIECES):
    netlist = read(text)
    notes = [f"reduced by layout/reduce_extraction.py: nets {', '.join(nets)} merged by device kind and half"
             f" into at most {pieces} nodes each"]
    for net in nets:
        if net not in netlist.ports:
            raise ExtractionError(f"{net} is not a port of {netlist.cell}")
        notes.append(reduce_net(netlist, net, pieces))
    return write(netlist, notes), notes


def main(arguments):
    if len(arguments) < 2 or arguments[0] in ("-h", "--help"):
        print(__doc__.strip())
        return 0 if arguments[:1] in (["-h"], ["--help"]) else 2
    source, target = pathlib.Path(arguments[0]), pathlib.Path(arguments[1])
    try:
        text, notes = reduce(source.read_text(), tuple(arguments[2:]) or NETS)
    except (OSError, ExtractionError) as error:
        print(f"reduce_extraction: {error}", file=sys.stderr)
        return 1
    target.write_text(text)
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
