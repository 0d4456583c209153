import argparse
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "logic"
FIRMWARE = ROOT / "firmware"


class BenchError(RuntimeError):
    pass


def build(folder, top):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel=top, build_dir=folder, timescale=("1ps", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    return runner


def read_results(path):
    """(name, passed) for every test case in a cocotb results file."""
    if not path.is_file():
        raise BenchError(f"{path}: no results; the simulation did not run")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None
    cases = []
    for case in root.iter("testcase"):
        missed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        cases.append((case.get("name"), not missed and not skipped))
    if not cases:
        raise BenchError(f"{path}: no test cases")
    return cases


def run_cocotb(module, folder, extra_env=None, test_filter=None, top="pll_ctrl"):
    folder = Path(folder).resolve()
    """Build in a folder of its own and run one test module; its cases as (name, passed)."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    runner = build(folder, top)
    results = folder / "results.xml"
    # the runner hands the simulator its own sys.path, and the test modules are imported
    # by package name from there
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=folder, test_dir=folder,
                    results_xml=str(results), extra_env=extra_env or {}, test_filter=test_filter, seed=1,
                    log_file=folder / "sim.log")
    except SystemExit as error:
        raise BenchError(f"{module}: the simulator exited with {error.code}") from None
    return read_results(results)


def reset_test(folder):
    """The Icarus reset test; unknown output bits after reset."""
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "reset_tb",
                                  str(ROOT / "rtl" / "tb" / "reset_tb.sv")] + [str(path) for path in SOURCES],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"reset test did not compile: {compile_run.stderr.strip()}")
    simulation = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(simulation.stdout + simulation.stderr)
    match = re.search(r"^unknown_outputs = (\d+)$", simulation.stdout, re.MULTILINE)
    if simulation.returncode != 0 or not match:
        raise BenchError(f"reset test did not finish: see {folder / 'reset.log'}")
    return int(match.group(1))


def compile_firmware(folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "bringup"
    command = ["gcc", "-O2", "-Wall", "-Wextra", "-Werror", "-o", str(program),
               str(FIRMWARE / "bringup.c"), str(FIRMWARE / "hal_pipe.c")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"bringup.c did not compile: {result.stderr.strip()}")
    return program


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(prog="python3 -m rtl.bench")
    parser.add_argument("--part", choices=["all", "cases", "bringup", "reset"], default="all")
    parser.add_argument("--filter", help="a regular expression that picks cases of the logic bench, while working")
    arguments = parser.parse_args()
    cases = []
    unknown = None
    try:
        if arguments.part in ("all", "cases"):
            cases += run_cocotb("rtl.tb.test_pll_ctrl", BUILD / "cases", test_filter=arguments.filter)
            cases += run_cocotb("rtl.tb.test_pump_trim", BUILD / "pump_trim", top="pump_trim")
        if arguments.part in ("all", "bringup"):
            program = compile_firmware(BUILD / "firmware")
            cases += [(f"bringup_{name}", passed) for name, passed in
                      run_cocotb("rtl.tb.test_bringup", BUILD / "bringup", {"BRINGUP": str(program)})]
        if arguments.part in ("all", "reset"):
            unknown = reset_test(BUILD / "reset")
    except BenchError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    for name, passed in cases:
        if not passed:
            print(f"failed: {name}")
    print(f"failures = {sum(not passed for _, passed in cases)}")
    print(f"cases = {len(cases)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
