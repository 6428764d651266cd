import argparse
import json
import os
import sys
import tempfile
from pathlib import Path

from . import netlist, spec as specification
from .errors import ImatunError, SpecError
from .pdk import model_library
from .pulsegen import benches, mc, mismatch, rangereport, sizing, trimtable, window
from .pulsegen.report import sizing_report
from .revision import revision
from .runner import show_progress
from .vcdl import cells as line_cells, report as line_report, sizing as line_sizing, spec as line_specification

BLOCKS = ("pulsegen",)
SIZED = ("pulsegen", "vcdl")
SPECS = {"pulsegen": "specs/pulsegen.toml", "vcdl": "specs/vcdl.toml"}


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
    if arguments.spec is None:
        arguments.spec = SPECS[arguments.block]
    if arguments.block == "vcdl":
        return size_line(arguments)
    if arguments.taps is not None or arguments.frame is not None:
        raise SpecError("--taps and --frame apply to vcdl only")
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


def size_line(arguments):
    processes = arguments.corners.split(",") if arguments.corners else None
    block = line_specification.load(arguments.spec, taps=arguments.taps, frame=arguments.frame, vdd=arguments.vdd,
                                    processes=processes)
    model_library()
    root = Path(arguments.root)
    result, found = line_sizing.size(block, root / "build" / "runs" / "vcdl")
    command = f"imatun size vcdl --taps {block.taps} --frame {arguments.frame or line_report.seconds(block.frame)}"
    if arguments.spec != SPECS["vcdl"]:
        command += f" --spec {arguments.spec}"
    if arguments.vdd is not None:
        command += f" --vdd {block.vdd:g}"
    if arguments.corners:
        command += f" --corners {','.join(block.processes)}"
    files = {root / "sizing" / "vcdl.json": json.dumps(result, indent=2) + "\n"}
    files.update(line_cells.write(result, root / "netlist"))
    files[root / "reports" / "vcdl_sizing.md"] = line_report.sizing_report(block, result, found, command)
    write_all(files)
    for path in files:
        print(f"wrote {Path(path).relative_to(root)}")


def trim(arguments):
    block = specification.load(arguments.spec)
    target = specification.number(arguments.target_fwhm, "--target-fwhm")
    if not target > 0:
        raise SpecError(f"--target-fwhm {arguments.target_fwhm} is not a positive width")
    corners = trimtable.choose_corners(block, arguments.corners)
    netlist_file = trimtable.netlist_path(arguments.netlist)
    model_library()
    result = json.loads(Path(arguments.sizing).read_text())
    root = Path(arguments.root)
    table = trimtable.run_table(block, result, corners, target, netlist_file, root / "build" / "runs")
    command = f"imatun trim {arguments.block} --target-fwhm {arguments.target_fwhm} --corners {arguments.corners}"
    limits = (block.width["trim_min"], block.width["trim_max"])
    files = {
        root / "trim" / "pulsegen.csv": trimtable.csv_text(table),
        root / "reports" / "pulsegen_trim.md": trimtable.report(table, target, limits, block.width["trim_step_max"],
                                                              command, revision()),
    }
    write_all(files)
    for path in files:
        print(f"wrote {Path(path).relative_to(root)}")


def montecarlo(arguments):
    block = specification.load(arguments.spec)
    if arguments.runs < 2:
        raise SpecError(f"--runs {arguments.runs}: a spread needs two samples or more")
    if arguments.workers is not None and arguments.workers < 1:
        raise SpecError(f"--workers {arguments.workers} is not a count of workers")
    limits = rangereport.limits()
    netlist_file = trimtable.netlist_path(arguments.netlist)
    model_library()
    result = json.loads(Path(arguments.sizing).read_text())
    root = Path(arguments.root)
    found = mc.run_samples(block, result, netlist_file, arguments.runs, arguments.seed, root / "build" / "mc",
                           arguments.workers, arguments.benchmark)
    command = f"imatun mc {arguments.block} --runs {arguments.runs} --seed {arguments.seed}"
    command += " --benchmark" if arguments.benchmark else ""
    target = root / arguments.report
    old = target.read_text() if target.is_file() else ""
    text = mc.report(old, mc.section(found, limits, command, revision()), arguments.runs)
    write_all({target: text})
    print(f"wrote {target}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imatun", description="sizing and trim of the pulsegen generator")
    commands = parser.add_subparsers(dest="command", required=True)
    sizer = commands.add_parser("size", help="size a block from its specification")
    sizer.add_argument("block", choices=SIZED)
    sizer.add_argument("--spec", help="specification (default specs/BLOCK.toml)")
    sizer.add_argument("--vdd", type=float)
    sizer.add_argument("--corners", help="process corners, comma-separated (tt,ss,ff)")
    sizer.add_argument("--taps", help="vcdl only: taps of the line, such as 8")
    sizer.add_argument("--frame", help="vcdl only: frame period, such as 20n")
    sizer.add_argument("--root", default=".", help="project folder to write into")
    trimmer = commands.add_parser("trim", help="trim table of the extracted generator at every corner")
    trimmer.add_argument("block", choices=BLOCKS)
    trimmer.add_argument("--target-fwhm", required=True, help="trimmed width, such as 0.8n")
    trimmer.add_argument("--corners", default="all", help="all, or process corners, comma-separated")
    trimmer.add_argument("--spec", default="specs/pulsegen.toml")
    trimmer.add_argument("--sizing", default="sizing/pulsegen.json")
    trimmer.add_argument("--netlist", default=trimtable.NETLIST, help="signoff's extracted top cell")
    trimmer.add_argument("--root", default=".", help="project folder to write into")
    sampler = commands.add_parser("mc", help="mismatch samples of the extracted generator, each trimmed on its own")
    sampler.add_argument("block", choices=BLOCKS)
    sampler.add_argument("--runs", type=int, default=40, help="mismatch samples")
    sampler.add_argument("--seed", type=int, default=7, help="seed of the first sample; each next one adds 1")
    sampler.add_argument("--workers", type=int, help="ngspice runs at once (default: every core, at most 8)")
    sampler.add_argument("--benchmark", action="store_true", help="time the tt trim runs on one worker and on all")
    sampler.add_argument("--spec", default="specs/pulsegen.toml")
    sampler.add_argument("--sizing", default="sizing/pulsegen.json")
    sampler.add_argument("--netlist", default=trimtable.NETLIST, help="signoff's extracted top cell")
    sampler.add_argument("--report", default="reports/pulsegen_mc.md")
    sampler.add_argument("--root", default=".", help="project folder to write into")
    mismatch.add_arguments(commands.add_parser("mismatch", help="each device group's share of the width's mismatch"))
    window.add_arguments(commands.add_parser("window", help="the narrow end's window at the load at the mismatch corners"))
    arguments = parser.parse_args(argv)
    show_progress()
    try:
        {"size": size, "trim": trim, "mc": montecarlo, "mismatch": mismatch.command,
         "window": window.command}[arguments.command](arguments)
    except (ImatunError, ValueError) as error:
        print(f"imatun: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
