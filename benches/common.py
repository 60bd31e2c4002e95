# ============================================================================
# common.py    ngspice runs and trim search for the command benches
# ============================================================================
"""Shared pieces of the command benches.

signoff runs each command bench once per corner and sample, with the corner's
models in $SIGNOFF_HEADER and the leaf cells in $SIGNOFF_NETLIST. The decks
in benches/ are plain ngspice decks; a run here prefixes them with the header,
the cells and the SPICE levels above the cells, then appends the parameters
that the run sets (the last .param and .temp win).
"""

import os
import pathlib
import re
import subprocess
import sys

from keitrim import measure, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ("spice/coil.spice", "spice/lna.spice", "spice/keitrimreceiver.spice")

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
TRIM_FREQ = 2.442e9
DIVIDER_SWING = 0.1     # V, master output difference that counts as a toggle of the divider

# ngspice output that voids a run
FAILED = re.compile(r"(?im)^.*(error|could not find|singular matrix|timestep too small|"
                    r"no such vector|unknown subckt|transient op).*$")


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner that signoff set in the environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
            self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        except ValueError as garbled:
            raise BenchError(f"a corner setting is not a number: {garbled}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")


def schematic_core(netlist):
    """True when the netlist's lna_core is the schematic (its input pair keeps the name XM1p), False when
    it is an extraction, whose devices are renumbered; an error when the netlist has no lna_core."""
    text = pathlib.Path(netlist).read_text()
    body = re.search(r"(?ims)^\.subckt\s+lna_core\s.*?^\.ends", text)
    if body is None:
        raise BenchError(f"{netlist} holds no subcircuit lna_core")
    return re.search(r"(?im)^xm1p\s", body[0]) is not None


def deck(corner, body, params=None, temp=None, vdd=None, levels=LEVELS, cells=True, extra=()):
    """One runnable deck: header, cells, SPICE levels, the run's parameters and extra lines, the bench deck,
    then temperature and supply. A model deck takes the model's level and no cells."""
    lines = [f"* {pathlib.Path(body).stem} at {corner.name}", f".include {corner.header}"]
    if cells:
        lines.append(f".include {corner.netlist}")
    lines += [f".include {ROOT / level}" for level in levels]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    lines += list(extra)
    source = ROOT / body
    for line in source.read_text().splitlines()[1:]:
        if line.strip().lower() == ".end":
            continue
        if (include := re.match(r"(?i)\s*\.include\s+(\S+)\s*$", line)) and not include[1].startswith("/"):
            line = f".include {source.parent / include[1]}"
        lines.append(line)
    lines.append(f".temp {corner.temp if temp is None else temp}")
    lines.append(f".param vdd={corner.vdd if vdd is None else vdd}")
    return "\n".join(lines) + "\n.end\n"


def ngspice(corner, name, text, minutes=20):
    """Run one deck in the run folder; return its output, or raise on any sign of failure."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    log = corner.folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True,
                              text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {path.name} ran over {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice on {path.name} exited {done.returncode}; see {log}")
    if bad := FAILED.search(output):
        raise BenchError(f"ngspice on {path.name}: {bad[0].strip()}; see {log}")
    return output


def trim_code(corner):
    """Pick the code as production does: LNA gain at 2.442 GHz, 27 C and 1.8 V, this process corner."""
    output = ngspice(corner, "trim_search", deck(corner, "benches/trim_search.sp", temp=TRIM_TEMP, vdd=TRIM_VDD))
    gains = measure.read_values(output, need=[f"trim_gain{code}" for code in range(8)])
    chosen = trim.run(lambda code: gains[f"trim_gain{code}"])
    return chosen


def report(values):
    """Print figures as signoff reads them."""
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main(bench):
    """Run a bench function with the corner; exit non-zero on any failure."""
    try:
        report(bench(Corner()))
    except (BenchError, trim.TrimError, measure.MeasureError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
