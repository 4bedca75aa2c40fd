import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ", hbt="typ"),
    "slow": dict(process="ss", vdd=1.14, temp=125, res="wcs", cap="wcs", hbt="wcs"),
    "fast": dict(process="ff", vdd=1.26, temp=-40, res="bcs", cap="bcs", hbt="bcs"),
}

# Crossings that the specification's ranges allow, run outside sign-off by `make crossings`
CROSSINGS = {
    "slow_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
    "fast_hot_low": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ss_bcs": dict(process="ss", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs"),
    "ff_wcs": dict(process="ff", vdd=1.26, temp=-40, res="wcs", cap="wcs", hbt="wcs"),
}

ANALOG_CELLS = ["bias", "vco_core", "vco_buffer", "div23", "pfd", "charge_pump", "loop_filter"]


# Transient decks solve on KLU, which ran the oscillator bench's tone deck 14% quicker than Sparse 1.3 with the same
# figures. .noise reads wrong on KLU, so noise decks keep Sparse.
TRANSIENT = ".option method=trap klu"


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner's name, supply and temperature, from signoff's variables or a plain corner name."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    known = {**CORNERS, **CROSSINGS}
    if name not in known and "SIGNOFF_VDD" not in os.environ:
        raise SimulationError(f"unknown corner {name}")
    settings = dict(known.get(name, CORNERS["tt"]))
    if "SIGNOFF_VDD" in os.environ:
        settings["vdd"] = float(os.environ["SIGNOFF_VDD"])
        settings["temp"] = float(os.environ["SIGNOFF_TEMP"])
        settings["process"] = os.environ["SIGNOFF_PROCESS"]
    return name, settings


def header_lines(cells=ANALOG_CELLS):
    """Model, cell and kit logic includes: signoff's own under signoff, else built here for a run by hand."""
    kit_cells = f'.include "{STDCELLS}"'
    if "SIGNOFF_HEADER" in os.environ:
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"', kit_cells]
    _, settings = corner()
    models = KIT / "libs.tech/ngspice/models"
    sections = {"MOSlv": f"mos_{settings['process']}", "MOShv": f"mos_{settings['process']}", "RES": f"res_{settings['res']}",
                "CAP": f"cap_{settings['cap']}", "HBT": f"hbt_{settings['hbt']}",
                "DIO": f"dio_{settings['process'] if settings['process'] in ('ss', 'ff') else 'tt'}"}
    lines = [f".lib {models}/corner{part}.lib {section}" for part, section in sections.items()]
    lines += [f".temp {settings['temp']}", f".param vdd={settings['vdd']}"]
    lines += [f'.include "{cell_netlist(cell)}"' for cell in cells]
    return lines + [kit_cells]


def cell_netlist(cell):
    """A cell's schematic, or its extracted netlist where PLLBENCH_EXTRACTED names a folder that holds one."""
    extracted = os.environ.get("PLLBENCH_EXTRACTED")
    if extracted and (Path(extracted) / f"{cell}.spice").is_file():
        return Path(extracted).resolve() / f"{cell}.spice"
    return ROOT / "analog" / (cell + ".spice")


def core_view():
    """Whether the ring core that the benches simulate is its schematic or its extracted layout."""
    path = os.environ.get("SIGNOFF_NETLIST") or cell_netlist("vco_core")
    return "extracted core" if "extracted by" in Path(path).read_text(errors="replace") else "schematic core"


def inverter_drives(sources):
    """Each named input from a kit inverter whose own input is the given source (the inverse level), so the
    input arrives with a real edge and a real source impedance."""
    lines = []
    for port, source in sources.items():
        lines += [f"V{port} {port}_drive 0 {source}", f"X{port} {port} {port}_drive VDD 0 sg13g2_inv_1"]
    return lines


def divider_input(clock, reset):
    """The divider's first cell on the clock, with the second cell's clock gates as its load.

    At an even ratio the first cell's program bit is low, so with its modulus input idle it divides by two as in the
    divider. The later cells load only that cell, and the whole divider took 60% of an oscillator run's time. The
    second cell's clock gates, 10.5 um at about 1.5 fF/um from the operating point, stand in for them (VCO core
    notes, Divider load).
    """
    return [f"Xdivider_input VDD 0 {clock} VDD divider_modulus 0 divider_clock {reset} div23",
            "Cdivider_clock divider_clock 0 15f", "Cw_divider_clock divider_clock 0 8f"]


def parent(name):
    """A block made of other blocks, which signoff leaves to the deck: its include line."""
    return f'.include "{ROOT / "analog" / (name + ".spice")}"'


def _spiceinit(folder):
    """ngspice's start-up file for a run by hand; signoff points SPICE_USERINIT_DIR at its own."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return dict(os.environ)
    osdi = sorted((KIT / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open input file|^Undefined parameter|Too (few|many) parameters", re.M)


def run(deck, folder, name):
    """Run one deck in batch mode in the folder and return its log. Any ngspice error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = _spiceinit(folder)
    began = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=environment)
        # The run's own CPU time, which a wait on the process alone gives even with other runs beside it
        _, status, usage = os.wait4(process.pid, 0)
    (folder / f"{name}.time").write_text(f"user_s = {usage.ru_utime:.2f}\nsystem_s = {usage.ru_stime:.2f}\n"
                                         f"wall_s = {time.monotonic() - began:.2f}\n")
    text = log.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    found = ERROR.search(text)
    if code != 0 or found:
        where = found.group(0) if found else f"exit code {code}"
        raise SimulationError(f"ngspice failed in {path}: {where}")
    return text


def measures(text):
    """The values that .meas lines printed, as {name: float}. A failed measure is left out."""
    values = {}
    for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)(?:\s|$)", text, re.M):
        try:
            values[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return values
