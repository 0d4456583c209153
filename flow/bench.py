import argparse
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "constraint.sdc"
TIMING_TCL = FLOW / "timing.tcl"
WORK = ROOT / "build" / "flow" / "run"
DESIGN = "pll_ctrl"
CORNERS = ("slow", "fast")
TOOLS = ("openroad", "yosys")

# The flow takes 15 to 17 CPU-minutes, 9 to 10 minutes on two cores of the faster machine kind.
FLOW_MINUTES = 40
TIMING_MINUTES = 5


class FlowError(RuntimeError):
    pass


# ROUTE REPORTS
ITERATION = re.compile(r"\[INFO DRT-0195\] Start \d+\w* [\w ]+ iteration\.")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
COMPLETE = "[INFO DRT-0198] Complete detail routing."
MARKER = re.compile(r"violation type: \S.*")
MARKER_SOURCES = re.compile(r"srcs:( \S+)*")
MARKER_BOX = re.compile(r"bbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+")


def read_route_log(path):
    """Violations left after the detailed router's last iteration, from its log."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no detailed-route log")
    count = None
    open_iteration = False
    for line in path.read_text(errors="replace").splitlines():
        text = line.strip()
        if ITERATION.fullmatch(text):
            open_iteration = True
            continue
        match = VIOLATIONS.fullmatch(text)
        if match:
            if not open_iteration:
                raise FlowError(f"{path}: a violation count outside an iteration: {text!r}")
            count = int(match.group(1))
            open_iteration = False
        elif text == COMPLETE:
            if count is None or open_iteration:
                raise FlowError(f"{path}: detailed routing completed without a finished iteration")
            return count
    raise FlowError(f"{path}: the detailed router did not complete")


def read_route_markers(path):
    """Violation markers in the detailed router's final report; every line must be one of a marker's three."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no detailed-route report")
    markers = 0
    expected = MARKER
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.strip()
        if expected is MARKER and MARKER.fullmatch(text):
            markers += 1
            expected = MARKER_SOURCES
        elif expected is MARKER_SOURCES and MARKER_SOURCES.fullmatch(text):
            expected = MARKER_BOX
        elif expected is MARKER_BOX and MARKER_BOX.fullmatch(text):
            expected = MARKER
        else:
            raise FlowError(f"{path}, line {number}: not understood: {text!r}")
    if expected is not MARKER:
        raise FlowError(f"{path}: the last marker is cut short")
    return markers


def read_route(log, report):
    """The route's violations; the log's last count and the report's markers must agree."""
    count = read_route_log(log)
    markers = read_route_markers(report)
    if markers != count:
        raise FlowError(f"{log} ends with {count} violations but {report} lists {markers}")
    return count


# TIMING REPORTS
SECTIONS = ("corner", "units", "check_setup", "annotation", "slack", "end")
UNIT = re.compile(r"(\w+) (\S+)")
UNANNOTATED = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
LOADED = re.compile(r"loaded unannotated drivers (\d+)")
SLACK = re.compile(r"worst slack (max|min) (\S+)")


def read_timing(path, corner):
    """(setup, hold) worst slack in ps from one corner's report of flow/timing.tcl."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no timing report")
    seen = []
    units = {}
    problems = []
    annotation = {}
    slack = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        where = f"{path}, line {number}"
        text = line.strip()
        if line.startswith("== "):
            words = line[3:].split()
            if not words or words[0] not in SECTIONS or words[0] in seen:
                raise FlowError(f"{where}: unexpected section: {line!r}")
            if SECTIONS.index(words[0]) != len(seen):
                raise FlowError(f"{where}: section {words[0]} out of order")
            if words[0] == "corner" and words[1:] != [corner]:
                raise FlowError(f"{where}: report of corner {' '.join(words[1:])}, not {corner}")
            seen.append(words[0])
            continue
        section = seen[-1] if seen else None
        if section == "units" and UNIT.fullmatch(text):
            units[text.split()[0]] = text.split()[1]
        elif section == "check_setup" and text:
            problems.append(text)
        elif section == "annotation" and UNANNOTATED.fullmatch(text):
            match = UNANNOTATED.fullmatch(text)
            annotation[match.group(2)] = int(match.group(1))
        elif section == "annotation" and LOADED.fullmatch(text):
            annotation["loaded"] = int(LOADED.fullmatch(text).group(1))
        elif section == "slack" and SLACK.fullmatch(text):
            match = SLACK.fullmatch(text)
            if match.group(1) in slack:
                raise FlowError(f"{where}: worst slack {match.group(1)} given twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise FlowError(f"{where}: slack is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise FlowError(f"{where}: no path was timed: {text!r}")
            slack[match.group(1)] = value
        else:
            raise FlowError(f"{where}: not understood: {line!r}")

    if seen != list(SECTIONS):
        missing = [name for name in SECTIONS if name not in seen]
        raise FlowError(f"{path}: sections missing: {', '.join(missing)}")
    if units.get("time") != "1ps":
        raise FlowError(f"{path}: time unit {units.get('time')}, not 1ps")
    if problems:
        raise FlowError(f"{path}: the constraints leave paths out: {'; '.join(problems[:6])}")
    if "loaded" not in annotation or "partially unannotated" not in annotation:
        raise FlowError(f"{path}: the parasitic annotation is incomplete in the report")
    if annotation["loaded"] or annotation["partially unannotated"]:
        raise FlowError(f"{path}: {annotation['loaded']} loaded drivers without parasitics and "
                        f"{annotation['partially unannotated']} partly without")
    if set(slack) != {"max", "min"}:
        raise FlowError(f"{path}: worst slack {'max' if 'max' not in slack else 'min'} missing")
    return slack["max"], slack["min"]


# RUNS
def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        missing.append("FLOW_HOME, the flow folder of OpenROAD-flow-scripts")
    if missing:
        raise FlowError("missing: " + ", ".join(missing))
    return Path(flow_home)


def run(command, log, minutes, env=None):
    """Runs a command into its log; a time-out kills its whole process group."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT,
                                   start_new_session=True)
        try:
            return process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {minutes} minutes; see {log}") from None


def failed_step(log):
    """The flow's target that failed and its first error, from make's output."""
    text = Path(log).read_text(errors="replace")
    targets = re.findall(r"\*\*\* \[[^\]]*?(\S+)\] Error", text)
    errors = re.findall(r"^(?:\[ERROR [^\]]+\].*|Error: .*)$", text, re.MULTILINE)
    target = Path(targets[0]).name if targets else "unknown step"
    return f"{target}: {errors[0] if errors else 'no error message'}"


def flow_environment():
    env = dict(os.environ, TMPDIR="/tmp")
    env.pop("TIMING_CORNER", None)
    return env


def make_command(flow_home, work, cores, *targets):
    return ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}", *targets]


def library_files(flow_home, work, corner):
    variable = f"{corner.upper()}_LIB_FILES"
    result = subprocess.run(make_command(flow_home, work, 1, "-s", f"print-{variable}"), capture_output=True,
                            text=True, cwd=ROOT, env=flow_environment())
    match = re.search(rf"^{variable}: (.+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise FlowError(f"no {variable} from the flow's configuration: {result.stderr.strip()}")
    files = match.group(1).split()
    for name in files:
        if not Path(name).is_file():
            raise FlowError(f"{variable} names a missing file: {name}")
    return files


def time_corner(flow_home, work, results, corner):
    report = work / f"timing_{corner}.rpt"
    paths = work / f"timing_{corner}_paths.rpt"
    for name in (report, paths):
        name.unlink(missing_ok=True)
    env = dict(flow_environment(), TIMING_CORNER=corner, TIMING_SDC=str(SDC),
               TIMING_LIBS=" ".join(library_files(flow_home, work, corner)),
               TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_REPORT=str(report), TIMING_PATHS=str(paths))
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: missing")
    log = work / f"timing_{corner}.log"
    code = run(["openroad", "-exit", "-no_init", "-threads", "1", str(TIMING_TCL)], log, TIMING_MINUTES, env)
    if code != 0:
        raise FlowError(f"timing at the {corner} corner failed ({code}); see {log}")
    return read_timing(report, corner)


def keep_reports(work):
    """Copies the small reports beside signoff's log of the run, where there is one."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        return
    reports = work / "reports" / "asap7" / DESIGN / "base"
    names = [path for pattern in ("timing_*.rpt", "run.txt") for path in work.glob(pattern)]
    names += [path for path in (reports / "5_route_drc.rpt", reports / "6_finish.rpt") if path.is_file()]
    for path in names:
        shutil.copy(path, Path(folder) / path.name)


def cpu_minutes():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (children.ru_utime + children.ru_stime) / 60


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "flow", "rtl"], capture_output=True, text=True,
                           cwd=ROOT)
    name = result.stdout.strip() or "unknown"
    return name + (" with changes" if dirty.stdout.strip() else "")


def report_figures(flow_home, work, results, logs, reports):
    violations = read_route(logs / "5_2_route.log", reports / "5_route_drc.rpt")
    print(f"route_violations = {violations}")

    # ONE CORNER AT A TIME
    slacks = {}
    for corner in CORNERS:
        slacks[corner] = time_corner(flow_home, work, results, corner)
        print(f"{corner} corner: setup slack {slacks[corner][0]:.2f} ps, hold slack {slacks[corner][1]:.2f} ps")
    print(f"setup_slack_ps = {min(setup for setup, _ in slacks.values()):.2f}")
    print(f"hold_slack_ps = {min(hold for _, hold in slacks.values()):.2f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m flow")
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES of the flow")
    parser.add_argument("--work", type=Path, default=WORK, help="work folder, emptied first")
    parser.add_argument("--stop-after", choices=["place", "route"], default="route",
                        help="place: synthesis to detailed placement alone, with no figure")
    arguments = parser.parse_args()
    start = time.monotonic()
    work = arguments.work.resolve()
    results = work / "results" / "asap7" / DESIGN / "base"
    logs = work / "logs" / "asap7" / DESIGN / "base"
    reports = work / "reports" / "asap7" / DESIGN / "base"
    status = 0
    created = False
    try:
        flow_home = check_tools()
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        created = True
        (work / "run.txt").write_text(f"flow bench on commit {commit()}\n")

        # SYNTHESIS TO DETAILED ROUTE
        log = work / "flow.log"
        target = "place" if arguments.stop_after == "place" else "finish"
        code = run(make_command(flow_home, work, arguments.cores, target), log, FLOW_MINUTES, flow_environment())
        if code != 0:
            raise FlowError(f"flow failed at {failed_step(log)}; see {log}")
        if arguments.stop_after == "place":
            if not (results / "3_place.odb").is_file():
                raise FlowError(f"{results / '3_place.odb'}: missing after placement")
            print(f"placed: {results / '3_place.odb'}")
        else:
            report_figures(flow_home, work, results, logs, reports)
    except FlowError as failure:
        print(f"error: {failure}", file=sys.stderr)
        status = 1
    finally:
        if created:
            keep_reports(work)
    print(f"flow bench on commit {commit()}: {cpu_minutes():.1f} CPU-minutes, "
          f"{(time.monotonic() - start) / 60:.1f} minutes of wall time, {arguments.cores} cores")
    return status


if __name__ == "__main__":
    sys.exit(main())
