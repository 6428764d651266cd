import os
from pathlib import Path

from .errors import PdkError

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set rndseed=1
"""


def model_library():
    """The kit's combined ngspice library, which loads faster than libs.tech/ngspice."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PdkError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise PdkError(f"no sky130A model library at {library}")
    return library


def lib_line(process):
    return f".lib {model_library()} {process}"
