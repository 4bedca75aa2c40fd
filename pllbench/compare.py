import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]

# Figures of both rings, in the order the oscillator and supply benches print them. The plain ring's supply figures
# are at one setting a target, the compensated ring's the worst of its settings at both ends of the window.
ROWS = [
    ("window_low_v", "VC_LOW trip point (V)"),
    ("window_high_v", "VC_HIGH trip point (V)"),
    ("fmin_mhz", "band 0 at VC_LOW (MHz)"),
    ("fmax_mhz", "band 15 at VC_HIGH (MHz)"),
    ("overlap_min_pct", "least overlap of adjacent bands (%)"),
    ("band_480", "band of the 480 MHz setting"),
    ("vctrl_480", "control voltage of the 480 MHz setting (V)"),
    ("gain_mhz_per_v", "gain at the 480 MHz setting (MHz/V)"),
    ("static_320_pct", "static sensitivity at 320 MHz (%/%)"),
    ("dynamic_320_pct", "dynamic sensitivity at 320 MHz (%/%)"),
    ("static_400_pct", "static sensitivity at 400 MHz (%/%)"),
    ("dynamic_400_pct", "dynamic sensitivity at 400 MHz (%/%)"),
    ("static_480_pct", "static sensitivity at 480 MHz (%/%)"),
    ("dynamic_480_pct", "dynamic sensitivity at 480 MHz (%/%)"),
    ("ring_ma", "greatest ring current at the 480 MHz settings (mA)"),
]

# The compensated ring's figures that its supply bench prints, the others its oscillator bench's
SUPPLY_FIGURES = {name for name, _ in ROWS if re.match(r"(static|dynamic)_\d+_pct$", name)} | {"ring_ma"}

# Figures of the plain ring alone
PLAIN_ROWS = [
    ("lowest_mhz", "least frequency of any band inside the window (MHz)"),
    ("highest_mhz", "greatest frequency of any band inside the window (MHz)"),
    ("static_320_swinging_pct", "static sensitivity at 320 MHz, supplies at which it swings (%/%)"),
    ("static_400_swinging_pct", "static sensitivity at 400 MHz, supplies at which it swings (%/%)"),
    ("static_480_swinging_pct", "static sensitivity at 480 MHz, supplies at which it swings (%/%)"),
    ("stopped_points", "band points that do not swing"),
    ("unreached_targets", "targets that no band reaches"),
    ("stopped_runs", "fixed-supply runs that do not swing"),
]
COUNTS = ["stopped_points", "unreached_targets", "stopped_runs"]

# A plain figure may be absent only where the plain bench counted its cause
WINDOW_FIGURES = {"fmin_mhz", "fmax_mhz", "overlap_min_pct"}
TARGET_FIGURES = {name for name, _ in ROWS if re.match(r"(static|dynamic)_\d+_pct$", name)}
TARGET_FIGURES |= {"band_480", "vctrl_480", "gain_mhz_per_v", "ring_ma"}

ROW_NAMES = {name for name, _ in ROWS}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class ReportError(RuntimeError):
    pass


def read_figures(path):
    """The 'name = number' lines a bench printed, as {name: float}. Other lines are left alone."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    figures = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}, line {number}: '{text}' is not a number") from None
        if name in figures:
            raise ReportError(f"{path}, line {number}: {name} is printed twice")
        figures[name] = value
    return figures


def run_folder(folder, bench, corner):
    """A bench's folder at one corner: the one named after the corner, else the one name that starts with it."""
    bench_folder = Path(folder) / "spec" / bench
    if (bench_folder / corner).is_dir():
        return bench_folder / corner
    found = sorted(path for path in bench_folder.glob(f"{corner}*") if path.is_dir())
    if len(found) != 1:
        raise ReportError(f"{bench_folder}: {len(found)} run folders for {corner}, one is expected")
    return found[0]


def read_run(folder, plain_folder=None, corners=CORNERS):
    """Both rings' figures at each corner, the compensated ring's from the sign-off run folder that holds
    report.json, the plain ring's from the same folder or from plain_folder."""
    folder = Path(folder)
    plain_folder = Path(plain_folder) if plain_folder else folder
    report = folder / "report.json"
    if not report.is_file():
        raise ReportError(f"{report}: no such file, run signoff on the loop's configuration first")
    try:
        json.loads(report.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{report}: not JSON ({error})") from None

    runs = {}
    for corner in corners:
        compensated = {}
        for bench, names in (("osc", ROW_NAMES - SUPPLY_FIGURES), ("supply", SUPPLY_FIGURES)):
            figures = read_figures(run_folder(folder, bench, corner) / "command.log")
            for name in sorted(names):
                if name not in figures:
                    raise ReportError(f"{bench} at {corner}: {name} is missing")
                compensated[name] = figures[name]
        plain = read_figures(run_folder(plain_folder, "plain", corner) / "command.log")
        check(plain, corner)
        runs[corner] = (compensated, plain)
    return runs


def check(plain, corner):
    """Every plain figure must be there unless the plain bench counted its cause."""
    for name in COUNTS:
        if name not in plain:
            raise ReportError(f"plain at {corner}: {name} is missing")
    excused = set()
    if plain["stopped_points"] > 0:
        excused |= WINDOW_FIGURES
    if plain["unreached_targets"] > 0 or plain["stopped_runs"] > 0:
        excused |= TARGET_FIGURES
    for name, _ in ROWS:
        if name not in plain and name not in excused:
            raise ReportError(f"plain at {corner}: {name} is missing")


def value(figures, name):
    return f"{figures[name]:.4g}" if name in figures else "-"


def table(runs):
    corners = list(runs)
    header = ["Figure"] + [f"{corner} {ring}" for corner in corners for ring in ("compensated", "plain")]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, label in ROWS:
        cells = [value(runs[corner][ring], name) for corner in corners for ring in (0, 1)]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    for name, label in PLAIN_ROWS:
        if not any(name in runs[corner][1] for corner in corners):
            continue
        cells = [cell for corner in corners for cell in ("", value(runs[corner][1], name))]
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the plain ring's figures beside the compensated ring's")
    parser.add_argument("folder", nargs="?", default="build/signoff/pll")
    parser.add_argument("--plain", help="the plain ring's run folder, where it is not the sign-off run's")
    options = parser.parse_args(arguments)
    try:
        runs = read_run(options.folder, options.plain)
    except ReportError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
