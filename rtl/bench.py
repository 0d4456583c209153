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
RESET_TB = ROOT / "rtl" / "tb" / "reset_tb.sv"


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


def top_outputs(sources, top="pll_ctrl"):
    """(name, width) for every output of a module with an ANSI port list of fixed widths."""
    pattern = re.compile(rf"\bmodule\s+{top}\b\s*(#\s*\((?:[^()]|\([^()]*\))*\))?\s*\(([^()]*)\)\s*;")
    for path in sources:
        header = pattern.search(re.sub(r"//[^\n]*", "", Path(path).read_text()))
        if header:
            break
    else:
        raise BenchError(f"no port list for module {top} in {', '.join(str(path) for path in sources)}")
    declaration = re.compile(r"(?:(input|output|inout)\s+(?:(?:logic|wire|reg)\s+)?(?:signed\s+)?"
                             r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?)?([A-Za-z_]\w*)")
    outputs = []
    direction = width = None
    for item in header.group(2).split(","):
        match = declaration.fullmatch(item.strip())
        if not match or (match.group(1) is None and direction is None):
            raise BenchError(f"{path}: port of {top} not understood: {item.strip()!r}")
        if match.group(1):
            direction = match.group(1)
            width = abs(int(match.group(2)) - int(match.group(3))) + 1 if match.group(2) else 1
        if direction == "output":
            outputs.append((match.group(4), width))
    if not outputs:
        raise BenchError(f"{path}: module {top} has no outputs")
    return outputs


def output_declarations(outputs):
    """The reset test's output nets, each as wide as its port, and all of them in one vector."""
    lines = [f"logic [{width - 1}:0] {name};" for name, width in outputs]
    lines.append(f"localparam int OUTPUT_BITS = {sum(width for _, width in outputs)};")
    lines.append("logic [OUTPUT_BITS-1:0] outputs;")
    lines.append(f"assign outputs = {{{', '.join(name for name, _ in outputs)}}};")
    return "\n".join(lines) + "\n"


def check_compile_log(log):
    """Fails on any Icarus warning, which is quoted with its continuation lines."""
    warnings = []
    for line in log.splitlines():
        if re.search(r"\bwarning:", line, re.IGNORECASE):
            warnings.append(line.strip())
        elif warnings and re.match(r"^\S+:\d+:\s+:", line):
            warnings[-1] += " " + line.split(":", 2)[2].strip(" :")
    if warnings:
        raise BenchError("reset test compiled with warnings: " + "; ".join(warnings))


def reset_test(folder, sources=SOURCES, testbench=RESET_TB):
    """The Icarus reset test; unknown output bits after reset."""
    folder.mkdir(parents=True, exist_ok=True)
    outputs = top_outputs(sources)
    (folder / "reset_outputs.svh").write_text(output_declarations(outputs))
    binary = folder / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), "-s", "reset_tb",
                                  str(testbench)] + [str(path) for path in sources],
                                 capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"reset test did not compile: {compile_run.stderr.strip()}")

    # A narrow net on a wide port only warns, and the bits it drops are never checked.
    check_compile_log(compile_run.stdout + compile_run.stderr)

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
            cases += run_cocotb("rtl.tb.test_wide_flag", BUILD / "wide_flag", test_filter=arguments.filter)
            cases += run_cocotb("rtl.tb.test_pump_trim", BUILD / "pump_trim", top="pump_trim")
            cases += run_cocotb("rtl.tb.test_divcount", BUILD / "divcount", top="divcount")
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
