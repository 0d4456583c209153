import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["ip/vco.sp", "ip/divider.sp", "ip/pll.sp"]
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
FAILURE = re.compile(r"^\s*(error|fatal)\b|abort|timestep too small|source stepping failed|failed!|"
                     r"simulation interrupted|no such vector", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench, read from its environment."""

    def __init__(self, environment=os.environ):
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set; run through signoff") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")


def head_commit():
    """Short hash of the tree's HEAD, for files that name the run that wrote them."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SimulationError(f"no commit to name: {result.stderr.strip()}")
    return result.stdout.strip()


def prepare(corner, name):
    """A run folder of its own, holding the corner header and every subcircuit."""
    folder = corner.folder / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    shutil.copy(corner.header, folder / "corner.spice")
    cells = [corner.netlist.read_text()]
    cells += [(ROOT / level).read_text() for level in LEVELS]
    (folder / "cells.spice").write_text("\n".join(cells))
    return folder


def run(folder, deck, settings):
    """Run one deck in its folder with a settings file of .param lines; fail loudly."""
    folder = Path(folder)
    shutil.copy(ROOT / deck, folder / "deck.sp")
    lines = [f".param {key}={value}" for key, value in settings.items()]
    (folder / "settings.spice").write_text("\n".join(lines) + "\n")
    # The child's own rusage gives each run's CPU time, also when runs go side by side.
    with open(folder / "run.log", "w") as output:
        child = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text()
    (folder / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    if child.returncode != 0 or FAILURE.search(log):
        match = FAILURE.search(log)
        reason = match.group(0).strip() if match else f"exit code {child.returncode}"
        raise SimulationError(f"{folder / 'run.log'}: {reason}")
    return log


def printed(log, name):
    """The value of a 'name = number' line that a deck printed."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"the run printed no value for {name}")
    return float(match.group(1))


def run_many(jobs, workers):
    """Run (folder, deck, settings) jobs side by side, one ngspice thread each."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
