import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
BENCH = ROOT / "tests" / "logic"
TOP = "pll_logic"
FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/logic_bench"))
RATIOS = range(8, 13)
CASES = 28


class LogicBenchError(RuntimeError):
    pass


def sources():
    """RTL files with the package first, as Icarus needs it before its users."""
    package = RTL / "pll_pkg.sv"
    return [package] + sorted(path for path in RTL.glob("*.sv") if path != package)


def unknown_outputs(text):
    """The reset test's count of outputs that were X or Z after reset."""
    found = re.findall(r"^unknown_outputs = (\d+)$", text, re.M)
    if len(found) != 1:
        raise LogicBenchError("the reset test printed no single unknown_outputs line")
    return int(found[0])


def reset_test(folder):
    """Outputs of the logic that were ever X or Z after reset, from the Icarus reset test."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
                               *map(str, sources()), str(BENCH / "reset_test.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicBenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_test.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicBenchError(f"the reset test failed, see {folder / 'reset_test.log'}")
    return unknown_outputs(ran.stdout)


def case_results(path):
    """[(name, passed, message)] for every case in a cocotb results file."""
    try:
        cases = list(ElementTree.parse(path).iter("testcase"))
    except (OSError, ElementTree.ParseError) as error:
        raise LogicBenchError(f"cannot read the cocotb results {path}: {error}") from None
    results = []
    for case in cases:
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        message = "" if failure is None else (failure.get("message") or "failed").splitlines()[0]
        results.append((case.get("name"), failure is None, message))
    if not results:
        raise LogicBenchError(f"the cocotb results {path} hold no case")
    return results


def worst_times(times):
    """Worst lock and relock time over N = 8 to 12, from the times that the timing test wrote."""
    worst = {}
    for name in ("lock_us", "relock_us"):
        by_ratio = {int(ratio): float(value) for ratio, value in times.get(name, {}).items()}
        missing = sorted(set(RATIOS) - set(by_ratio))
        if missing:
            raise LogicBenchError(f"{name} has no time for N = {missing}")
        if min(by_ratio.values()) <= 0:
            raise LogicBenchError(f"{name} holds a time that is not positive")
        worst[name] = max(by_ratio.values())
    return worst


def cocotb_run(folder, module, testcase=None, environment=None):
    """Run cocotb tests of tests/logic around the RTL in Icarus; [(name, passed, message)] from the results file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    # The runner hands this process's sys.path to the simulator as PYTHONPATH
    for path in (str(ROOT), str(BENCH)):
        if path not in sys.path:
            sys.path.insert(0, path)
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "build", build_args=["-g2012"],
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    runner.test(test_module=module, hdl_toplevel=TOP, testcase=testcase, build_dir=folder / "build", test_dir=folder,
                results_xml=str(results), seed=1, timescale=("1ps", "1ps"), log_file=folder / "run.log",
                extra_env=environment or {})
    if not results.exists():
        raise LogicBenchError(f"cocotb wrote no results, see {folder / 'run.log'}")
    return case_results(results)


def lock_and_relock(parameters_path, folder):
    """Worst lock time from reset over N = 8 to 12, and worst relock after 100 us of standby, in us."""
    folder = Path(folder)
    output = folder / "lock_and_relock.json"
    output.unlink(missing_ok=True)
    environment = {"LOGIC_PARAMETERS": str(Path(parameters_path).resolve()), "LOGIC_RESULTS": str(output.resolve())}
    cases = cocotb_run(folder / "lock_and_relock", "timing", environment=environment)
    failed = [f"{name}: {message}" for name, passed, message in cases if not passed]
    if failed or not output.exists():
        raise LogicBenchError("lock and relock failed: " + "; ".join(failed or ["no results written"]))
    return worst_times(json.loads(output.read_text()))


def main():
    unknown = reset_test(FOLDER / "reset")
    cases = cocotb_run(FOLDER / "cases", "cases")
    if len(cases) != CASES:
        raise LogicBenchError(f"the bench ran {len(cases)} cases where it holds {CASES}")
    for name, passed, message in cases:
        print(f"case {name}: {'passed' if passed else 'FAILED ' + message}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {sum(not passed for _, passed, _ in cases)}")


if __name__ == "__main__":
    try:
        main()
    except LogicBenchError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
