import os
from pathlib import Path

from .errors import PdkError

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""

PASSIVES = {"nom": "typical", "high": "high", "low": "low"}
KIT = {"nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt", "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt"}
MODEL_FILES = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]


def combined():
    """The kit's combined ngspice models, which load faster than libs.tech/ngspice."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    folder = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "sky130.lib.spice").is_file():
        raise PdkError(f"no sky130A model library in {folder}")
    return folder


def model_library():
    return combined() / "sky130.lib.spice"


def lib_line(process):
    return f".lib {model_library()} {process}"


def corner_lines(process, res="nom", cap="nom", mismatch=False):
    """Model lines for a device corner paired with resistor and capacitor corners.

    The library's own sections tie tt, ss and ff to nominal passives, so the pairs are built from
    its parameter files in the same order as the sections.
    """
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise PdkError(f"{name} corner {value!r} is not one of {', '.join(PASSIVES)}")
    folder = combined()
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {folder}/continuous/parameters_fet_{process}.spice",
        f".include {folder}/continuous/parameters_res_{res}.spice",
        f".include {folder}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {folder}/continuous/{name}.spice" for name in MODEL_FILES]
    passives = f"res_{PASSIVES[res]}__cap_{PASSIVES[cap]}"
    lines += [
        f".include {folder}/corners/{process}.spice",
        f".include {folder}/corners/{process}/specialized_cells.spice",
        f".include {folder}/rescap/{passives}.spice",
        f".include {folder}/rescap/{passives}__lin.spice",
    ]
    for line in lines:
        if line.startswith(".include"):
            path = Path(line.split(None, 1)[1])
            if not path.is_file():
                raise PdkError(f"the kit has no {path}")
    return lines


def fet(name, device, drain, gate, source, count=None):
    """Instance lines of one device group, repeated rather than multiplied."""
    model = KIT[device["model"]]
    body = "vdd" if device["model"].startswith("pfet") else "0"
    total = device["count"] if count is None else count
    return [
        f"X{name}_{index} {drain} {gate} {source} {body} {model} w={device['w']:g} l={device['l']:g}"
        for index in range(total)
    ]


def header(title, corner, vdd):
    return [
        f"* {title}",
        *corner_lines(corner.process, corner.passives, corner.passives),
        f".temp {corner.temp:g}",
        f".param supply={vdd:g}",
        "vdd vdd 0 {supply}",
    ]
