import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from pllbench import spice

CORNERS = ("tt", "slow", "fast")
FIELD = re.compile(r"^(user_s|system_s|wall_s)\s*=\s*([0-9.]+)\s*$", re.M)
BUDGET_UNITS = 400
UNIT_RUNS = 3
UNIT_STAGES = 31


class CostError(RuntimeError):
    pass


def read_time(path):
    """CPU seconds (user plus system) of one run, from the file that pllbench.spice.run writes beside its log."""
    text = Path(path).read_text()
    found = dict(FIELD.findall(text))
    if "user_s" not in found or "system_s" not in found:
        raise CostError(f"{path}: no user_s and system_s")
    return float(found["user_s"]) + float(found["system_s"])


def place(relative):
    """Phase, bench and corner of a run from its path under a signoff run folder: spec/BENCH/CORNER/... for the
    rows, faults/FAULT/.../BENCH/CORNER/... under a fault. A mismatch sample's folder (tt_sample_3) counts under its
    corner. None for a path of neither kind."""
    parts = [part.split("_sample_")[0] for part in relative.parts]
    if len(parts) >= 4 and parts[0] == "spec":
        return "rows", parts[1], parts[2]
    if len(parts) >= 4 and parts[0] == "faults":
        for index in range(2, len(parts) - 1):
            if parts[index + 1] in CORNERS:
                return f"fault {parts[1]}", parts[index], parts[index + 1]
    return None


def tally(folder, phase=None):
    """{(phase, bench): {corner: CPU seconds}} and the count of runs under a signoff run folder. Every deck must
    have the time record of its own run beside it, so a run copied from another bench's folder fails here."""
    folder = Path(folder)
    totals = defaultdict(lambda: defaultdict(float))
    untimed = [deck for deck in sorted(folder.rglob("*.sp")) if not deck.with_suffix(".time").is_file()]
    if untimed:
        raise CostError(f"{len(untimed)} decks without a time record of their own, the first {untimed[0]}")
    runs = 0
    for path in sorted(folder.rglob("*.time")):
        # A run outside the known layout still counts, under a row of its own
        found, bench, corner = place(path.relative_to(folder)) or ("other", "unplaced", "any")
        totals[phase or found, bench][corner] += read_time(path)
        runs += 1
    return totals, runs


# FIXED DECK
def unit_deck():
    """A ring of kit inverters that no design change touches, whose CPU time is the unit of CI's cost."""
    models = spice.KIT / "libs.tech/ngspice/models"
    lines = [f"* ring of {UNIT_STAGES} kit inverters", f".lib {models}/cornerMOSlv.lib mos_tt",
             f'.include "{spice.STDCELLS}"', ".temp 27", "VDD VDD 0 1.2"]
    lines += [f"X{stage} n{(stage + 1) % UNIT_STAGES} n{stage} VDD 0 sg13g2_inv_1" for stage in range(UNIT_STAGES)]
    lines += [".ic v(n0)=0", ".option method=trap klu", ".control", "tran 5p 200n",
              "meas tran period trig v(n0) val=0.6 rise=10 targ v(n0) val=0.6 rise=11", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def time_unit(folder, runs=UNIT_RUNS):
    """CPU seconds of each of the fixed deck's runs, one after another."""
    seconds = []
    for index in range(1, runs + 1):
        name = f"unit_{index}"
        text = spice.run(unit_deck(), Path(folder) / name, name)
        if "period" not in spice.measures(text):
            raise CostError(f"the fixed deck's ring did not run in {Path(folder) / name}")
        seconds.append(read_time(Path(folder) / name / f"{name}.time"))
    return seconds


def units(seconds, unit):
    if unit <= 0:
        raise CostError(f"a unit of {unit} s")
    return seconds / unit


# REPORT
def table(totals, unit):
    corners = sorted({corner for row in totals.values() for corner in row},
                     key=lambda name: (CORNERS.index(name) if name in CORNERS else len(CORNERS), name))
    lines = ["| Phase | Bench | " + " | ".join(f"{corner} (s)" for corner in corners) + " | CPU-minutes | Units |",
             "|---|---|" + "---|" * (len(corners) + 2)]
    order = {"rows": 0, "compare": 2}
    ordered = sorted(totals.items(), key=lambda item: (order.get(item[0][0], 1), item[0][0], -sum(item[1].values())))
    for (phase, bench), row in ordered:
        cells = " | ".join(f"{row[corner]:.0f}" if corner in row else "" for corner in corners)
        seconds = sum(row.values())
        lines.append(f"| {phase} | {bench} | {cells} | {seconds / 60:.1f} | {units(seconds, unit):.1f} |")
    whole = sum(sum(row.values()) for row in totals.values())
    lines.append(f"| all | | {' | '.join('' for _ in corners)} | {whole / 60:.1f} | {units(whole, unit):.1f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllbench.cost",
                                     description="ngspice CPU time of a signoff run and its comparison, bench by "
                                                 "bench, in units of a fixed deck timed here")
    parser.add_argument("folder", nargs="?", default="build/signoff/pll")
    parser.add_argument("--compare", default="build/signoff/plain", help="the plain ring's comparison run")
    parser.add_argument("--unit-folder", default="build/cost", help="where the fixed deck runs")
    options = parser.parse_args(arguments)
    try:
        totals, runs = tally(options.folder)
        compared, compare_runs = tally(options.compare, phase="compare")
        if not runs or not compare_runs:
            raise CostError(f"no run times under {options.folder if not runs else options.compare}")
        totals.update(compared)
        seconds = time_unit(options.unit_folder)
    except (CostError, spice.SimulationError) as error:
        print(error, file=sys.stderr)
        return 1

    unit = min(seconds)
    whole = units(sum(sum(row.values()) for row in totals.values()), unit)
    print(table(totals, unit))
    print(f"\nOne unit is the least CPU time of {UNIT_RUNS} runs of a ring of {UNIT_STAGES} kit inverters, "
          f"{', '.join(f'{value:.1f}' for value in seconds)} s.")
    print(f"{runs + compare_runs} ngspice runs, each timed in its own bench's folder, no run taken from another bench.")
    print(f"cost_units = {whole:.1f}")
    if whole > BUDGET_UNITS:
        print(f"the run took {whole:.1f} units, over the budget of {BUDGET_UNITS}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
