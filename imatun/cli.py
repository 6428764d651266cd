import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from . import benches, netlist, sizing, spec as specification
from .errors import ImatunError
from .pdk import model_library
from .report import sizing_report

BLOCKS = ("pulsegen",)


def write_all(files):
    """Write every file or none: each goes to a temporary name first."""
    staged = []
    try:
        for path, text in files.items():
            path = Path(path)
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
            with os.fdopen(handle, "w") as stream:
                stream.write(text)
            staged.append((temporary, path))
    except BaseException:
        for temporary, _ in staged:
            os.unlink(temporary)
        raise
    for temporary, path in staged:
        os.replace(temporary, path)


def size(arguments):
    processes = arguments.corners.split(",") if arguments.corners else None
    block = specification.load(arguments.spec, vdd=arguments.vdd, processes=processes)
    model_library()
    runs = Path(arguments.root) / "build" / "runs"
    result, rows, spread, checks, scales, record = sizing.size(block, runs)
    command = f"imatun size {arguments.block} --spec {arguments.spec} --vdd {block.vdd:g} --corners {','.join(block.processes)}"
    root = Path(arguments.root)
    files = {root / "sizing" / "pulsegen.json": json.dumps(result, indent=2) + "\n"}
    for path, text in netlist.write(result, root / "netlist").items():
        files[path] = text
    for path, text in benches.write(result, root / "benches").items():
        files[path] = text
    files[root / "reports" / "pulsegen_sizing.md"] = sizing_report(block, result, rows, spread, checks, record, command)
    write_all(files)
    for path in files:
        print(f"wrote {Path(path).relative_to(root)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imatun", description="sizing and trim of the pulsegen generator")
    commands = parser.add_subparsers(dest="command", required=True)
    sizer = commands.add_parser("size", help="size a block from its specification")
    sizer.add_argument("block", choices=BLOCKS)
    sizer.add_argument("--spec", default="specs/pulsegen.toml")
    sizer.add_argument("--vdd", type=float)
    sizer.add_argument("--corners", help="process corners, comma-separated (tt,ss,ff)")
    sizer.add_argument("--root", default=".", help="project folder to write into")
    arguments = parser.parse_args(argv)
    try:
        size(arguments)
    except (ImatunError, ValueError) as error:
        print(f"imatun: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
