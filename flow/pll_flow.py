import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "pll_logic.sdc"
TIMING = FLOW / "timing.tcl"
FOLDER = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
STAGES = Path("ihp-sg13g2") / "pll_logic" / "base"
CORES = 2
CORNERS = ("slow", "fast")
REPORT_LINE = re.compile(r"violation type: .+|\tsrcs: .*|\tbbox = \(.+\) - \(.+\) on Layer \S+")


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def route_violations(report, log):
    """Violations left by detailed routing, counted in its report and checked against the router's last count."""
    entries = 0
    for line in report.splitlines():
        if not REPORT_LINE.fullmatch(line):
            raise FlowError(f"unexpected line in the routing report: {line!r}")
        entries += line.startswith("violation type:")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the routing log gives no count of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"the routing report lists {entries} violations where the router counted {counts[-1]}")
    return entries


def one_value(text, pattern, name):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing log holds {len(found)} values of {name} where it should hold one")
    value = float(found[0])
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{name} is {found[0]}, so nothing was timed")
    return value


def timing_figures(text):
    """Worst setup and hold slack in ns, cell count and core area from one corner's timing session."""
    number = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
    return {
        "setup_slack_ns": one_value(text, rf"^worst slack max {number}$", "the setup slack"),
        "hold_slack_ns": one_value(text, rf"^worst slack min {number}$", "the hold slack"),
        "cell_count": int(one_value(text, r"^cell_count = (\d+)$", "the cell count")),
        "core_area_um2": one_value(text, rf"^core_area_um2 = {number}$", "the core area"),
    }


def make(*arguments):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={FOLDER}", f"NUM_CORES={CORES}", *arguments]


def run_flow():
    """Stock flow from RTL to the final odb and its parasitics; wall time in seconds."""
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(FOLDER / part, ignore_errors=True)
    FOLDER.mkdir(parents=True, exist_ok=True)

    # The final report step writes 6_final.odb and the SPEF; the GDS and the flow's LVS are left out
    # Yosys's abc can hang where TERM is unset and TMPDIR is long
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    with open(FOLDER / "flow.log", "w") as log:
        ran = subprocess.run(make(str(FOLDER / "logs" / STAGES / "6_report.log")), cwd=FOLDER, env=environment,
                             stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if ran.returncode != 0:
        raise FlowError(f"the flow failed, see {FOLDER / 'flow.log'}")
    return seconds


def liberty(corner):
    """The Liberty file that config.mk gives the flow for one corner."""
    name = f"{corner.upper()}_LIB_FILES"
    printed = subprocess.run(make("-s", f"print-{name}"), cwd=FOLDER, capture_output=True, text=True)
    found = re.findall(rf"^{name}: (\S+)$", printed.stdout, re.M)
    if printed.returncode != 0 or len(found) != 1:
        raise FlowError(f"config.mk gives no single {name}")
    return found[0]


def time_corner(corner):
    results = FOLDER / "results" / STAGES
    environment = dict(os.environ, FLOW_LIBERTY=liberty(corner), FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SDC=str(SDC), FLOW_SPEF=str(results / "6_final.spef"))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"the flow left no {environment[name]}")
    ran = subprocess.run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(TIMING)], cwd=FOLDER,
                         env=environment, capture_output=True, text=True)
    (FOLDER / f"timing_{corner}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise FlowError(f"timing at {corner} failed, see {FOLDER / f'timing_{corner}.log'}")
    return timing_figures(ran.stdout)


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    seconds = run_flow()

    logs = FOLDER / "logs" / STAGES
    reports = FOLDER / "reports" / STAGES
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    corners = {corner: time_corner(corner) for corner in CORNERS}
    if corners["slow"]["cell_count"] != corners["fast"]["cell_count"]:
        raise FlowError("the two timing sessions read different cell counts")

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_ns']:.4f}")
    print(f"cell_count = {corners['slow']['cell_count']}")
    print(f"core_area_um2 = {corners['slow']['core_area_um2']:.1f}")
    print(f"flow_seconds = {seconds:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
