# ----------------------------------------------------------------------------
# cells.py  a cell's devices by role, on its schematic or its extraction
# ----------------------------------------------------------------------------
"""The benches probe the mixer's quad and gm devices and group its noise by
device. An extraction renames every device (one a finger) but keeps the
schematic's net names, so the devices are found by the nets they join."""

import re
from dataclasses import dataclass
from pathlib import Path

# drain and source of each quad device, by its index in the schematic
QUAD_INDEX = {("bb_p", "tail_p"): 1, ("bb_n", "tail_p"): 2, ("bb_p", "tail_n"): 3, ("bb_n", "tail_n"): 4}
MIXER_ROLES = ("quad", "gm", "bleed", "load", "degeneration", "gate_bias", "capacitor", "dummy")
NEEDED = {"quad": 4, "gm": 2, "bleed": 2, "load": 2, "degeneration": 2, "gate_bias": 2}
RAILS = ("vss", "vdd")


class CellError(ValueError):
    """A netlist whose cell can't be read or whose devices don't fit the cell."""


@dataclass(frozen=True)
class Instance:
    name: str                 # lower case, as ngspice names it
    nets: tuple[str, ...]
    model: str

    @property
    def kind(self):
        for kind in ("nfet", "pfet", "res", "cap"):
            if f"__{kind}" in self.model:
                return kind
        raise CellError(f"{self.name}: model {self.model} is no transistor, resistor or capacitor")


def instances(text, cell):
    """Subcircuit instances (X lines) of one cell in a SPICE netlist."""
    lines = []
    for line in text.splitlines():
        # quoted and braced expressions hold spaces
        line = re.sub(r"'[^']*'|\{[^}]*\}", "", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    found, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            if inside or found:
                raise CellError(f"{cell}: defined twice")
            inside = True
        elif inside and words[0].lower() == ".ends":
            inside = False
            if not found:
                raise CellError(f"{cell}: no instances")
            return found
        elif inside and words[0][0] in "xX":
            positional = [word for word in words if "=" not in word]
            if len(positional) < 4:
                raise CellError(f"{cell}: unreadable instance line: {line.strip()}")
            found.append(Instance(positional[0].lower(), tuple(word.lower() for word in positional[1:-1]),
                                  positional[-1].lower()))
    raise CellError(f"no complete subcircuit {cell} in the netlist")


def read(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CellError(f"{path}: cannot read ({error})") from None
    return instances(text, cell)


def _rank(net):
    return 2 if net.startswith("bb_") else 1 if net.startswith("tail_") else 0


def oriented(device):
    """Drain, gate and source of a mixer transistor, and whether the netlist names them the other way
    round: an extraction may give a finger's source first. The drain is the net nearer the output
    (bb_ above tail_ above the rest)."""
    drain, gate, source = device.nets[:3]
    if _rank(source) > _rank(drain):
        return source, gate, drain, True
    return drain, gate, source, False


def _mixer_role(device):
    kind = device.kind
    if kind in ("nfet", "pfet"):
        drain, gate, source, _ = oriented(device)
        if drain == gate == source or (gate == source and gate in RAILS):
            return "dummy"
        if kind == "nfet" and gate in ("lo_p", "lo_n") and (drain, source) in QUAD_INDEX:
            return "quad"
        if kind == "nfet" and gate in ("gate_p", "gate_n"):
            return "gm"
        if kind == "pfet" and gate == "mix_vbleed":
            return "bleed"
    elif kind == "res":
        ends = set(device.nets[:2])
        if len(ends) == 1:
            return "dummy"
        if ends in ({"bb_p", "vdd"}, {"bb_n", "vdd"}):
            return "load"
        if ends in ({"source_p", "vss"}, {"source_n", "vss"}):
            return "degeneration"
        if ends in ({"mix_vg", "gate_p"}, {"mix_vg", "gate_n"}):
            return "gate_bias"
    else:
        return "capacitor"
    raise CellError(f"{device.name}: a {kind} on {' '.join(device.nets)} has no role in the mixer")


def mixer_roles(devices):
    """The mixer's devices by role; every device must have one and every role its devices."""
    roles = {role: [] for role in MIXER_ROLES}
    for device in devices:
        roles[_mixer_role(device)].append(device)
    for role, count in NEEDED.items():
        if len(roles[role]) < count:
            raise CellError(f"the mixer has {len(roles[role])} {role} devices, at least {count} needed")
    return roles


def quad_index(device):
    """Index of a quad device (finger) in the schematic: 1 to 4, by its drain and source."""
    drain, _, source, _ = oriented(device)
    return QUAD_INDEX[(drain, source)]


def by_terminals(devices):
    """One finger of each set of drain, gate and source nets, as named the usual way round where one is:
    the fingers of one device agree."""
    seen = {}
    for device in devices:
        drain, gate, source, swapped = oriented(device)
        if (drain, gate, source) not in seen or not swapped:
            seen.setdefault((drain, gate, source), device)
            if not swapped:
                seen[(drain, gate, source)] = device
    return list(seen.values())


def probe(path, device, field):
    """ngspice vector of a kit transistor's operating-point field inside the instance at path."""
    if device.kind not in ("nfet", "pfet"):
        raise CellError(f"{device.name}: {field} of a {device.kind}")
    model = re.sub(r"[^a-z0-9_]", "", device.model)
    return f"@m.{path}.{device.name}.m{model}[{field}]"
