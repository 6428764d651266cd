import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .errors import SimulationError
from .pdk import SPICEINIT

RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")

# Lines of an ngspice log that void a run. Warnings about the kit's own models are left alone.
FATAL = re.compile(
    r"(^\s*error\b|\berror:|measure.*failed|failed!|could not find a valid modelname|"
    r"timestep too small|singular matrix|no such vector|unknown subckt|"
    r"undefined.*(node|subckt|model)|simulation\(s\) aborted)",
    re.IGNORECASE,
)

# A deliberately generous ceiling; a run that needs it has hung and fails.
TIMEOUT_S = 900

# progress lines on stderr, turned on by the command line so that benches and tests stay quiet
progress = {"shown": False, "start": time.monotonic()}


@dataclass
class Job:
    name: str
    deck: str
    expect: list = field(default_factory=list)


def parse_results(text, expect, where="run"):
    """RESULT lines of a log as floats; every expected name must be there, once."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line)
        if not match:
            raise SimulationError(f"{where}: line {number} is not 'RESULT name value': {line!r}")
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError:
            raise SimulationError(f"{where}: {name} = {raw!r} is not a number") from None
        if value != value:
            raise SimulationError(f"{where}: {name} is not a number (nan)")
        if name in values:
            raise SimulationError(f"{where}: {name} printed twice")
        values[name] = value
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(f"{where}: no result for {', '.join(missing)}")
    return values


def check_log(text, where="run"):
    for number, line in enumerate(text.splitlines(), 1):
        if FATAL.search(line):
            raise SimulationError(f"{where}: ngspice reported at line {number}: {line.strip()}")


def ngspice():
    path = shutil.which("ngspice")
    if not path:
        raise SimulationError("ngspice is not on PATH")
    return path


def run(job, runs_dir):
    """One ngspice process with one thread in its own folder."""
    folder = Path(runs_dir) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(job.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(
            [ngspice(), "-b", "deck.sp"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{job.name}: ngspice did not finish in {TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    where = f"{job.name} (log in {folder / 'run.log'})"
    if done.returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {done.returncode}")
    check_log(log, where)
    return parse_results(log, job.expect, where)


def workers():
    return max(1, min(len(os.sched_getaffinity(0)), 8))


def show_progress():
    """Print a line on stderr as each run finishes, timed from now."""
    progress["shown"] = True
    progress["start"] = time.monotonic()


def progress_line(stage, done, total, elapsed):
    minutes, seconds = divmod(int(elapsed), 60)
    return f"imatun: {stage}: {done} of {total} runs done, {minutes}:{seconds:02d} elapsed"


def run_many(jobs, runs_dir, count=None, stage="simulations"):
    """Results of every job, in order; the first failure is raised."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SimulationError("two jobs share a run folder")
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        futures = [pool.submit(run, job, runs_dir) for job in jobs]
        if progress["shown"]:
            for done, _ in enumerate(as_completed(futures), 1):
                print(progress_line(stage, done, len(futures), time.monotonic() - progress["start"]),
                      file=sys.stderr, flush=True)
        return [future.result() for future in futures]
