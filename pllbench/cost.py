import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
FIELD = re.compile(r"^(user_s|system_s|wall_s)\s*=\s*([0-9.]+)\s*$", re.M)


def read_time(path):
    """CPU seconds (user plus system) of one run, from the file that pllbench.spice.run writes beside its log, and
    whether the run was taken from another bench's run."""
    text = Path(path).read_text()
    found = dict(FIELD.findall(text))
    if "user_s" not in found or "system_s" not in found:
        raise ValueError(f"{path}: no user_s and system_s")
    return float(found["user_s"]) + float(found["system_s"]), "shared_with =" in text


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


def tally(folder):
    """{(phase, bench): {corner: CPU seconds}}, the count of runs and the count of runs taken from another bench,
    over every run under a signoff run folder."""
    folder = Path(folder)
    totals = defaultdict(lambda: defaultdict(float))
    runs = shared = 0
    for path in sorted(folder.rglob("*.time")):
        # A run outside the known layout still counts, under a row of its own
        phase, bench, corner = place(path.relative_to(folder)) or ("other", "unplaced", "any")
        seconds, taken = read_time(path)
        totals[phase, bench][corner] += seconds
        runs += 1
        shared += taken
    return totals, runs, shared


def table(totals):
    corners = sorted({corner for row in totals.values() for corner in row},
                     key=lambda name: (CORNERS.index(name) if name in CORNERS else len(CORNERS), name))
    lines = ["| Phase | Bench | " + " | ".join(f"{corner} (s)" for corner in corners) + " | CPU-minutes |",
             "|---|---|" + "---|" * (len(corners) + 1)]
    ordered = sorted(totals.items(), key=lambda item: (item[0][0] != "rows", -sum(item[1].values())))
    for (phase, bench), row in ordered:
        cells = " | ".join(f"{row[corner]:.0f}" if corner in row else "" for corner in corners)
        lines.append(f"| {phase} | {bench} | {cells} | {sum(row.values()) / 60:.1f} |")
    whole = sum(sum(row.values()) for row in totals.values())
    lines.append(f"| all | | {' | '.join('' for _ in corners)} | {whole / 60:.1f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pllbench.cost",
                                     description="ngspice CPU time of a signoff run, bench by bench and corner by corner")
    parser.add_argument("folder", nargs="?", default="build/signoff/pll")
    options = parser.parse_args(arguments)
    totals, runs, shared = tally(options.folder)
    if not runs:
        print(f"no run times under {options.folder}", file=sys.stderr)
        return 1
    print(table(totals))
    print(f"\n{runs} ngspice runs under {options.folder}, {shared} of them taken from another bench's run of the "
          "same deck")
    return 0


if __name__ == "__main__":
    sys.exit(main())
