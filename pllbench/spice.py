import fcntl
import hashlib
import os
import re
import shutil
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


def _simulate(deck, folder, name):
    """One ngspice run of the deck in the folder: its log text, exit code and own CPU and wall time."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = _spiceinit(folder)
    began = time.monotonic()
    with open(folder / f"{name}.log", "w") as out:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=environment)
        # The run's own CPU time, which a wait on the process alone gives even with other runs beside it
        _, status, usage = os.wait4(process.pid, 0)
    times = dict(user_s=usage.ru_utime, system_s=usage.ru_stime, wall_s=time.monotonic() - began)
    return (folder / f"{name}.log").read_text(errors="replace"), os.waitstatus_to_exitcode(status), times


def _write_time(folder, name, times, shared=None):
    lines = [f"{field} = {times[field]:.2f}" for field in ("user_s", "system_s", "wall_s")]
    if shared:
        lines.append(f"shared_with = {shared}")
    (folder / f"{name}.time").write_text("\n".join(lines) + "\n")


def _check(text, code, path):
    found = ERROR.search(text)
    if code != 0 or found:
        where = found.group(0) if found else f"exit code {code}"
        raise SimulationError(f"ngspice failed in {path}: {where}")


# SHARED RUNS
# Benches of one signoff run that simulate the same deck at the same corner share a single run of it, as the model
# bench does the oscillator bench's band chains. The key holds the deck, ngspice's start-up file and each file that
# the deck includes, so two runs of one signoff run share only where ngspice reads the same input.

SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", re.M | re.S | re.I)
INCLUDE = re.compile(r'^\.include\s+"?([^"\s]+)"?\s*$', re.M | re.I)


def _shared_folder():
    """The folder for shared runs under this signoff run's spec folder, or None outside signoff."""
    if "SIGNOFF_DIR" not in os.environ:
        return None
    for folder in Path(os.environ["SIGNOFF_DIR"]).resolve().parents:
        if folder.name == "spec":
            return folder / "shared"
    return None


def _instances(text):
    """Subcircuit names that a netlist's X lines call."""
    names = set()
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            words = [word for word in words[1:] if "=" not in word]
            if words:
                names.add(words[-1].lower())
    return names


def _input(deck, name):
    """What ngspice reads for a run, without comments, file paths or subcircuits of signoff's cell file that the
    run never calls: the run's name, the deck, the start-up file, and each included file in turn."""
    parts = [name, INCLUDE.sub(".include", deck)]
    startup = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    parts.append(startup.read_text() if startup.is_file() else "")
    included = [Path(path) for path in INCLUDE.findall(deck)]
    missing = [str(path) for path in included if not path.is_file()]
    if missing:
        raise SimulationError(f"run {name} includes {', '.join(missing)}, which does not exist")
    texts = ["\n".join(line for line in path.read_text(errors="replace").splitlines()
                       if line.strip() and not line.lstrip().startswith("*")) for path in included]
    cells = Path(os.environ.get("SIGNOFF_NETLIST", "")).resolve()
    called = _instances(deck) | set().union(*(_instances(text) for path, text in zip(included, texts)
                                             if path.resolve() != cells))
    for path, text in zip(included, texts):
        if path.resolve() == cells:
            blocks = {match.group(1).lower(): match.group(0) for match in SUBCIRCUIT.finditer(text)}
            kept, waiting = set(), called & set(blocks)
            while waiting:
                block = waiting.pop()
                kept.add(block)
                waiting |= (_instances(blocks[block]) & set(blocks)) - kept
            rest = [line for line in SUBCIRCUIT.sub("", text).splitlines() if line.strip()]
            text = "\n".join(rest + [blocks[block] for block in sorted(kept)])
        parts.append(text)
    return "\0".join(parts)


def _shared_run(deck, folder, name, shared):
    """Run the deck once for every bench of the signoff run that asks for it, in a folder of its own, and copy
    its files into the asking bench's folder. A bench that finds the run done, or waits for it, records no CPU."""
    key = hashlib.sha256(_input(deck, name).encode()).hexdigest()[:20]
    place = shared / key
    place.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    with open(place.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = place / ".done"
        if done.is_file():
            for path in place.iterdir():
                if path.is_file() and path != done:
                    shutil.copy2(path, folder / path.name)
            (folder / f"{name}.sp").write_text(deck)
            _write_time(folder, name, dict(user_s=0, system_s=0, wall_s=time.monotonic() - began),
                        done.read_text().strip())
            return (folder / f"{name}.log").read_text(errors="replace")

        # A failed run leaves its files for the next bench that asks, which runs it again
        for path in place.iterdir():
            if path.is_file():
                path.unlink()
        text, code, times = _simulate(deck, place, name)
        for path in place.iterdir():
            if path.is_file():
                shutil.copy2(path, folder / path.name)
        _write_time(folder, name, times)
        _check(text, code, folder / f"{name}.sp")
        done.write_text(f"{folder / name}\n")
        return text


def run(deck, folder, name):
    """Run one deck in batch mode and return its log. Any ngspice error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shared = _shared_folder()
    if shared is not None:
        return _shared_run(deck, folder, name, shared)
    text, code, times = _simulate(deck, folder, name)
    _write_time(folder, name, times)
    _check(text, code, folder / f"{name}.sp")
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
