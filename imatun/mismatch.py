"""Each device group's share of a figure's mismatch: the kit's one-sigma threshold shift of one group a
run, read back, and the shares added in quadrature."""

import functools
import math
import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .errors import MeasureError, PdkError, SimulationError, SpecError
from .pdk import combined

KIT = "sky130_fd_pr__"
AGREEMENT = 0.25

# ngspice echoes a parameter to six digits, so the read-back is compared to this
READBACK_V = 2e-6


@dataclass(frozen=True)
class Group:
    cell: str
    role: str
    model: str
    w: float
    l: float
    mult: float
    instances: tuple

    @property
    def count(self):
        return len(self.instances)

    @property
    def label(self):
        return f"{self.cell.removeprefix('pulsegen_')} {self.role}"


# the kit's mismatch law

@functools.lru_cache(maxsize=None)
def kit_slope(model, folder=None):
    """The Pelgrom slope (V um) of a device's threshold in the models the decks load.

    The continuous models in libs.tech/combined draw mismatch on the instance's delvto alone, with
    one slope per device type, so the slope is read from the subcircuit's delvto expression and the
    parameter it names.
    """
    folder = Path(folder) if folder else combined()
    name = KIT + model
    models, globals_ = folder / "continuous" / "models_fet.spice", folder / "continuous" / "models_global.spice"
    for path in (models, globals_):
        if not path.is_file():
            raise PdkError(f"the kit has no {path}")

    text = models.read_text()
    start = re.search(rf"^\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE)
    if not start:
        raise PdkError(f"{models.name} has no subcircuit {name}")
    body = text[start.end():text.find(".ends", start.end())]
    law = re.search(r"\+\s*(sw_mm_vth0_\w+)\s*\*\s*mismatch_factor\s*\*\s*MC_MM_SWITCH\s*\*\s*"
                    r"AGAUSS\(0,1\.0,1\)\s*/\s*sqrt\(l\*w\*mult\)", body, re.IGNORECASE)
    if not re.search(r"^\+\s*delvto\s*=", body, re.IGNORECASE | re.MULTILINE) or not law:
        raise PdkError(f"{name}: no delvto mismatch term of the form slope/sqrt(l*w*mult) in {models.name}")

    found = re.findall(rf"^\+\s*{law.group(1)}\s*=\s*(\S+)", globals_.read_text(), re.IGNORECASE | re.MULTILINE)
    if len(found) != 1:
        raise PdkError(f"{globals_.name} gives {law.group(1)} {len(found)} times, expected once")
    try:
        slope = float(found[0])
    except ValueError:
        raise PdkError(f"{law.group(1)} = {found[0]!r} is not a number") from None
    if not slope > 0:
        raise PdkError(f"{law.group(1)} = {slope:g} is not a positive slope")
    return slope


def sigma(slope, w, l, mult=1.0):
    """One sigma of the threshold in V, w and l in um."""
    return slope / math.sqrt(l * w * mult)


def raised(model, size):
    """The delvto that raises |Vth| by size: up for an nfet, down for a pfet, whose vth0 is negative."""
    if model.startswith("nfet"):
        return size
    if model.startswith("pfet"):
        return -size
    raise SpecError(f"{model} is neither an nfet nor a pfet")


# device groups of a cell

INSTANCE = re.compile(r"^x(?P<role>\w+?)(?:_(?P<index>\d+))?$")


def devices(text):
    """(instance, model, parameters) of every kit device in a netlist written by imatun.netlist."""
    out = []
    for block in text.split("\n\n"):
        lines = [line.strip() for line in block.strip().splitlines()]
        if not lines or not lines[0].startswith("x"):
            continue
        if len(lines) != 4 or not all(line.startswith("+") for line in lines[1:]):
            raise MeasureError(f"instance {lines[0]}: expected a name, nodes, model and parameters")
        model = lines[2].lstrip("+ ").strip()
        parameters = dict(re.findall(r"(\w+)='([^']*)'", lines[3]))
        out.append((lines[0], model, parameters))
    return out


def groups(cell, text):
    """Transistor groups of a cell: instance x<role> alone, or x<role>_0 .. x<role>_<n-1>."""
    found = {}
    for instance, model, parameters in devices(text):
        if not model.startswith(KIT) or "fet" not in model:
            continue
        match = INSTANCE.match(instance)
        if not match:
            raise MeasureError(f"{cell}: instance name {instance!r} has no role")
        try:
            size = tuple(float(parameters[key]) for key in ("w", "l", "mult", "m"))
        except (KeyError, ValueError):
            raise MeasureError(f"{cell} {instance}: w, l, mult and m must be plain numbers") from None
        if size[3] != 1:
            raise MeasureError(f"{cell} {instance}: m={size[3]:g}, but the law takes its devices one at a time")
        key = match.group("role")
        found.setdefault(key, []).append((instance, model.removeprefix(KIT), size[:3], match.group("index")))

    out = []
    for role, members in found.items():
        indices = [index for _, _, _, index in members]
        if len(members) == 1 and indices[0] is None:
            pass
        elif sorted(int(index) for index in indices if index is not None) != list(range(len(members))):
            raise MeasureError(f"{cell} {role}: instances are not numbered 0 to {len(members) - 1}")
        if len({(model, size) for _, model, size, _ in members}) != 1:
            raise MeasureError(f"{cell} {role}: the devices of a group differ in model or size")
        _, model, (w, l, mult), _ = members[0]
        out.append(Group(cell, role, model, w, l, mult, tuple(name for name, _, _, _ in members)))
    return out


def parameter(group, instance, path):
    """ngspice's name of the delvto of one device of a group in the cell instance at path (xa.xb)."""
    if instance not in group.instances:
        raise MeasureError(f"{group.cell} has no device {instance} in group {group.role}")
    mosfet = "m" + KIT + group.model
    return f"@m.{path}.{instance}.{mosfet}[delvto]"


def alter_lines(group, instance, delta, path):
    """Control lines that add delta to a device's delvto, which already holds the corner's own
    threshold shift, and echo the value before and after."""
    name = parameter(group, instance, path)
    return [
        f"let before = {name}",
        f"alter {name} = before + ({delta:.9g})",
        f"let after = {name}",
        "echo RESULT before $&before",
        "echo RESULT after $&after",
    ]


def checked(results, delta, where):
    """The read-back of an altered delvto must have moved by delta."""
    missing = [name for name in ("before", "after") if name not in results]
    if missing:
        raise SimulationError(f"{where}: no read-back of delvto {' or '.join(missing)}")
    moved = results["after"] - results["before"]
    if abs(moved - delta) > READBACK_V:
        raise SimulationError(f"{where}: delvto moved by {moved:.6g} V, not by {delta:.6g} V; the alter did not take")
    return moved


# shares

def share(change, count):
    """A group's share: one device's change times sqrt(n), because the n devices draw on their own."""
    return abs(change) * math.sqrt(count)


def ranked(rows):
    return sorted(rows, key=lambda row: (-row["share"], row["group"].cell, row["group"].role))


def agrees(ratio):
    """The quadrature sum over the Monte Carlo sigma, within the agreement either way."""
    return abs(ratio - 1) <= AGREEMENT


def quadrature(rows):
    return math.sqrt(sum(row["share"] ** 2 for row in rows))


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)
