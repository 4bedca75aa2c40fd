import os
import re
import sys
from pathlib import Path

import numpy as np

from . import loop, measure, pump, spice

REFERENCE_HZ = 40e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 100e-12
RATIO = 12
ICP_CODE = 3

# SEQUENCE
# The logic drops RING_EN and PUMP_EN together on entering standby and holds DIV_RSTB low. On the wake it raises
# RING_EN on a reference edge, DIV_RSTB eight cycles later and PUMP_EN one cycle after that (pll_sequencer).
STANDBY_AT = 5e-9
STANDBY = 100e-6
RING_START_CYCLES = 8
# Clock to output of the logic's flip-flops
LOGIC_DELAY = 300e-12
# The register write that ends standby passes the logic's two-flop synchroniser, so it lands at most three
# reference cycles before the edge that raises RING_EN. Relock is timed from there.
REQUEST_CYCLES = 3

# PUMP RUNS
PUMP_WATCH = 1.0e-6
PUMP_WINDOW = 25e-9
PUMP_STEP = 100e-12

# CLOSED LOOP
# With DIV_RSTB low the reference reaches only the detector's input gates, and its 4000 edges would take most of
# the standby's run, so the reference is held low through standby and runs from a few cycles before the wake.
REFERENCE_START = 10e-9
REFERENCE_LEAD = 4
RELOCK_WATCH = 2.5e-6
WATCH_MARGIN = 4
FINAL_CYCLES = 8
LOOP_STEP = 40e-12
# Steps may grow to this while nothing switches in standby
STANDBY_STEP = 200e-9
LOOP_OUTPUTS = ["FB", "CNT", "PH_EARLY", "PH_LATE", "VC_LOW", "VC_HIGH"]
FLAG_READ = 1e-9

# netlist reader
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", re.M | re.S | re.I)

# LOCK DETECTOR AND BAND TRACKER (pll_pkg, pll_lock_detector, pll_band_tracker)
LOCK_CYCLES = 32
FLAGGED_CYCLES = 4
PERSIST_CYCLES = 64
# The flags reach the detector through a two-flop synchroniser, and the CNT count through the Gray counter's
# synchroniser and its difference register, so the decision on an edge reads the flags sampled two edges earlier
# and the CNT edges of the cycle that ended three edges earlier.
FLAG_LATENCY = 2
COUNT_LATENCY = 3


def say(text):
    print(text, file=sys.stderr)


def control_wave(name, vdd, changes):
    """A logic input behind a kit inverter, stepping to each (time, level) with a 100 ps edge."""
    level = changes[0][1]
    points = [f"0 {0 if level else vdd}"]
    for moment, level in changes[1:]:
        before = points[-1].split()[1]
        points += [f"{moment:.12e} {before}", f"{moment + EDGE:.12e} {0 if level else vdd}"]
    return spice.inverter_drives({name: f"pwl({' '.join(points)})"})


def wake_times(wake_edge):
    """RING_EN, DIV_RSTB and PUMP_EN rising after the reference edge that ends standby."""
    ring = wake_edge + LOGIC_DELAY
    return ring, ring + RING_START_CYCLES * PERIOD, ring + (RING_START_CYCLES + 1) * PERIOD


# PUMP CURRENT THROUGH A WAKE

def pump_deck(vdd, band, vctrl, side):
    """Bias, core and pump running with one side held on, then 100 us of standby and the logic's wake, the side
    held on again from PUMP_EN. VCTRL is held by a source, which reads the pump's current."""
    lines = ["* pump current through standby and wake", *pump.held_circuit(vdd, vctrl),
             "Cw_iband_cp iband_cp 0 15f", "Cw_ibias_cp ibias_cp 0 15f", "Cw_vmid vmid 0 15f"]
    lines += pump.static_inputs({**pump.band_bits(band), **pump.icp_bits(ICP_CODE), "preset": 0}, vdd)
    lines += pump.logic_loads(["vc_low", "vc_high"])
    ring, _, enable = wake_times(STANDBY_AT + STANDBY)
    held, idle = ("up", "dn") if side == "up" else ("dn", "up")
    lines += control_wave("ring_en", vdd, [(0, 1), (STANDBY_AT, 0), (ring, 1)])
    lines += control_wave("pump_en", vdd, [(0, 1), (STANDBY_AT, 0), (enable, 1)])
    lines += control_wave(held, vdd, [(0, 1), (STANDBY_AT, 0), (enable, 1)])
    lines += control_wave(f"{held}b", vdd, [(0, 0), (STANDBY_AT, 1), (enable, 0)])
    lines += pump.static_inputs({idle: 0, f"{idle}b": 1}, vdd)
    stop = enable + PUMP_WATCH
    # Gear, since the trapezoidal rule rings on the current of the source that holds VCTRL
    lines += [".option method=gear klu", ".control", "save i(vctrl)",
              f"tran {PUMP_STEP:.4e} {stop:.12e} 0 {STANDBY_STEP:.4e}",
              f"wrdata pump_{side}.dat i(vctrl)", ".endc", ".end", ""]
    return "\n".join(lines)


def pump_after_wake(folder, vdd, band, vctrl):
    """Each side's current in 25 ns windows over the microsecond after PUMP_EN, in % of its current at the
    operating point before standby, with the same setting and the side held on."""
    _, _, enable = wake_times(STANDBY_AT + STANDBY)
    count = int(round(PUMP_WATCH / PUMP_WINDOW))
    shares = {}
    for side in ("up", "down"):
        spice.run(pump_deck(vdd, band, vctrl, side), folder, f"pump_{side}")
        table = pump.read_transient(Path(folder) / f"pump_{side}.dat", 2)
        seconds, current = table[:, 0], table[:, 1] if side == "up" else -table[:, 1]
        before = float(current[0])
        if not before > 0:
            raise measure.MeasurementError(f"the {side} current before standby reads {before:.3e} A")
        means = [pump.charge_between(seconds, current, enable + index * PUMP_WINDOW,
                                     enable + (index + 1) * PUMP_WINDOW) / PUMP_WINDOW for index in range(count)]
        shares[side] = 100 * np.array(means) / before
    return shares


# CLOSED LOOP THROUGH STANDBY AND WAKE
# The closed loop runs in two parts. ngspice's least step is 1e-11 of the step limit, and with the 200 ns limit that
# 100 us of standby needs, the running ring stopped on "timestep too small" within a microsecond of the wake. The
# ring's frequency also wants the loop bench's 40 ps. So the standby runs alone with the long limit, and the wake
# starts from an operating point with every node at its voltage at the end of the standby.

def last_voltages(path):
    """Every node voltage at the last point of an ngspice binary raw file of one real transient."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasurementError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace")
    found = {key: re.search(rf"^{key}:\s*(\d+)\s*$", header, re.M) for key in ("No. Variables", "No. Points")}
    if not all(found.values()) or "Flags: real" not in header:
        raise measure.MeasurementError(f"{path}: not a raw file of real values")
    count, points = (int(match.group(1)) for match in found.values())
    names = re.findall(r"^\s+(\d+)\s+(\S+)\s+(\S+)\s*$", header.split("Variables:", 1)[1], re.M)
    if len(names) != count:
        raise measure.MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points or not np.all(np.isfinite(values[-count:])):
        raise measure.MeasurementError(f"{path}: {values.size} values where {count * points} are declared")
    last = values[-count:]
    voltages = {}
    for (index, name, kind), value in zip(names, last):
        name = name[2:-1] if name.startswith("v(") else name
        # Nodes inside a compiled device model are not the circuit's and take no initial condition
        if kind == "voltage" and "#" not in name:
            voltages[name] = float(value)
    return voltages


def subcircuits(text):
    """{name: (ports, [[instance name, nodes..., model]])} of every subcircuit in a netlist, continuation lines
    joined and comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in SUBCIRCUIT.finditer(joined):
        lines = []
        for line in match.group(3).splitlines():
            tokens = line.split(";")[0].split()
            if not tokens or tokens[0].startswith("*"):
                continue
            ends = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
            lines.append(tokens[:ends])
        found[match.group(1).lower()] = ([port.lower() for port in match.group(2).split()], lines)
    return found


def resistor_nodes(text, top="pll_analog", prefix="xpll"):
    """The hierarchical names of the nets under the top that only resistors reach."""
    circuits = subcircuits(text)
    if top not in circuits:
        raise measure.MeasurementError(f"the netlist holds no {top} subcircuit")
    found = set()

    def walk(name, path):
        ports, lines = circuits[name]
        reached = {}
        for tokens in lines:
            model = tokens[-1].lower()
            for node in tokens[1:-1]:
                reached.setdefault(node.lower(), set()).add(model)
            if model in circuits:
                walk(model, f"{path}.{tokens[0].lower()}")
        found.update(f"{path}.{node}" for node, models in reached.items()
                     if node not in ports and models == {"rppd"})

    walk(top, prefix)
    return found


def netlist_text():
    """The netlists that the decks include, as one text."""
    paths = [os.environ["SIGNOFF_NETLIST"]] if "SIGNOFF_NETLIST" in os.environ else \
        [spice.cell_netlist(cell) for cell in spice.ANALOG_CELLS]
    paths += [spice.ROOT / "analog" / "divider.spice", spice.ROOT / "analog" / "pll_analog.spice"]
    return "\n".join(Path(path).read_text(errors="replace") for path in paths)


def top_deck(title, vdd, band, changes, reference, extra):
    """The analog top at ratio 12 and code 3 with the band held, the logic inputs stepping as changes give,
    and the reference from the given source line."""
    lines = loop.title(title)
    lines += [f"vdd vdd 0 {vdd}"]
    ports = ("vdd 0 ref clk_out fb cnt band0 band1 band2 band3 ratio0 ratio1 ratio2 icp0 icp1 icp2 "
             "ring_en pump_en preset div_rstb ph_early ph_late vc_low vc_high")
    lines += [f"xpll {ports} pll_analog", "cload clk_out 0 100f"]
    levels = {**loop.bits(band, ["band0", "band1", "band2", "band3"]),
              **loop.bits(RATIO - 8, ["ratio0", "ratio1", "ratio2"]),
              **loop.bits(ICP_CODE, ["icp0", "icp1", "icp2"]), "preset": 0}
    lines += loop.static_inputs(levels, vdd)
    for name, steps in changes.items():
        lines += control_wave(name, vdd, steps)
    lines += [reference, "r_ref ref_src ref 200"]
    lines += loop.loads(LOOP_OUTPUTS)
    return "\n".join(lines + extra) + "\n"


def standby_deck(vdd, band, vctrl, filter_node="zero"):
    """The loop running at its operating point, then 100 us of standby with the reference held low. Every node's
    waveform goes to a raw file, whose last point is the standby state."""
    changes = {"ring_en": [(0, 1), (STANDBY_AT, 0)], "pump_en": [(0, 1), (STANDBY_AT, 0)], "div_rstb": [(0, 0)]}
    extra = [f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xlf.{filter_node})={vctrl:.5f}", spice.TRANSIENT,
             ".control", "save all", f"tran {LOOP_STEP:.4e} {STANDBY_AT + STANDBY:.12e} 0 {STANDBY_STEP:.4e}",
             "write standby.raw", ".endc", ".end"]
    return top_deck("closed loop into 100 us of standby, ratio 12", vdd, band, changes, "v_ref ref_src 0 0", extra)


def relock_deck(vdd, band, held, reference_start, wake_edge, stop):
    """From the standby state, the reference and the logic's wake. The run stops once the loop has settled by the
    loop bench's rule, checked from the earliest edge on which the lock detector can find lock, or at stop."""
    ring, release, enable = wake_times(wake_edge)
    changes = {"ring_en": [(0, 0), (ring, 1)], "pump_en": [(0, 0), (enable, 1)],
               "div_rstb": [(0, 0), (release, 1)]}
    # Reference through a real source impedance with 100 ps edges, crossing mid-supply on reference_start + k T
    reference = (f"v_ref ref_src 0 pulse(0 {vdd} {reference_start - EDGE / 2:.12e} 100p 100p "
                 f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")
    saved = "v(ref) v(fb) v(cnt) v(ph_early) v(ph_late) v(vc_low) v(vc_high) v(xpll.vctrl)"
    # The detector's first two decisions read CNT counts from before the release, which slip, so lock comes
    # LOCK_CYCLES + 4 edges after DIV_RSTB at the earliest, and the first check waits a few cycles more.
    first = REFERENCE_LEAD + RING_START_CYCLES + 4 + LOCK_CYCLES + WATCH_MARGIN
    longest = int(round((stop - reference_start) / PERIOD + 0.5))
    watch = loop.settling_watch(vdd, reference_start - EDGE / 2, LOOP_STEP, first, longest)
    extra = [f".ic v({node})={value:.7g}" for node, value in held.items()] + [
             spice.TRANSIENT, ".control", f"save {saved}", *watch,
             f"wrdata relock.dat {saved}", ".endc", ".end"]
    return top_deck("closed loop from 100 us of standby through the logic's wake, ratio 12", vdd, band, changes,
                    reference, extra)


def levels_before(seconds, wave, moments, level):
    """Whether the waveform is above the level just before each moment, which the data must cover."""
    measure.covered(seconds, float(np.min(moments)), float(np.max(moments)))
    return np.interp(moments, seconds, wave) > level


def counts_between(edges, boundaries):
    """Number of edges in each interval (boundaries[j - 1], boundaries[j]], zero for the first."""
    edges = np.asarray(edges, dtype=float)
    counts = np.zeros(len(boundaries), dtype=int)
    for index in range(1, len(boundaries)):
        counts[index] = int(np.count_nonzero((edges > boundaries[index - 1]) & (edges <= boundaries[index])))
    return counts


def longest_run(values):
    """The longest run of true values in a row."""
    longest = current = 0
    for value in values:
        current = current + 1 if value else 0
        longest = max(longest, current)
    return longest


def lock_detector(flags, counts, expected, active_from):
    """The logic's lock detector and sequencer edge by edge: flags[j] and counts[j] are what the logic samples on
    reference edge j, and the detector is active from edge active_from. The edge on which lock rises and the edge
    on which it falls again, each None if it does not happen."""
    running = streak = flagged_run = 0
    found = lost = locked = False
    lock_edge = lost_edge = None
    for edge in range(active_from, len(flags)):
        flagged = bool(flags[edge - FLAG_LATENCY])
        running_next = running + int(counts[edge - COUNT_LATENCY]) - expected
        slipped = abs(running_next) > 1

        # sequencer, on the detector's outputs of the edge before
        if found and not locked:
            locked, lock_edge = True, edge
        elif lost and locked:
            lost_edge = edge
            break

        # detector
        was_found = found
        found = lost = False
        if locked and lock_edge < edge:
            running = running_next
            flagged_run = flagged_run + 1 if flagged else 0
            if slipped or flagged_run == FLAGGED_CYCLES:
                lost, running, streak, flagged_run = True, 0, 0, 0
        elif flagged or slipped:
            running = streak = 0
        else:
            running = running_next
            if not was_found and not locked:
                streak += 1
                found = streak == LOCK_CYCLES
    return lock_edge, lost_edge


def relock(folder, vdd, band, vctrl):
    """Relock on transistors after 100 us of standby, judged by the lock detector's rule."""
    folder = Path(folder)
    spice.run(standby_deck(vdd, band, vctrl), folder, "standby")
    held = last_voltages(folder / "standby.raw")
    if "xpll.vctrl" not in held:
        raise measure.MeasurementError("the standby run wrote no VCTRL")
    # The deck's own sources hold their nodes already, and KLU takes no initial condition on a net that only
    # resistors reach, whose voltage its neighbours set anyway
    skipped = resistor_nodes(netlist_text()) | {"vdd", "ref_src"}
    held = {node: value for node, value in held.items() if node not in skipped and not node.endswith("_drive")}
    droop = vctrl - held["xpll.vctrl"]

    reference_start = REFERENCE_START
    wake_edge = reference_start + REFERENCE_LEAD * PERIOD
    request = wake_edge - REQUEST_CYCLES * PERIOD
    stop = request + RELOCK_WATCH
    spice.run(relock_deck(vdd, band, held, reference_start, wake_edge, stop), folder, "relock")
    table = pump.read_transient(Path(folder) / "relock.dat", 16)
    seconds = table[:, 0]
    reference, feedback, cnt = table[:, 1], table[:, 3], table[:, 5]
    early, late, low, high, control = table[:, 7], table[:, 9], table[:, 11], table[:, 13], table[:, 15]
    level = vdd / 2

    edges = measure.crossings(seconds, reference, level)
    edges = edges[edges > reference_start - PERIOD / 2]
    wake_index = int(np.argmin(np.abs(edges - wake_edge)))
    if abs(edges[wake_index] - wake_edge) > 1e-9:
        raise measure.MeasurementError(f"no reference edge at the wake, {wake_edge * 1e6:.4f} us")
    reads = edges - FLAG_READ
    flags = levels_before(seconds, early, reads, level) | levels_before(seconds, late, reads, level)
    comparators = levels_before(seconds, low, reads, level) | levels_before(seconds, high, reads, level)
    if comparators[wake_index]:
        raise measure.MeasurementError("VC_LOW or VC_HIGH is set at the wake, where the logic would search")
    # The bench holds the band, as the logic does unless a comparator flag persists long enough for a band move
    comparator_run = longest_run(comparators[wake_index:])
    if comparator_run >= PERSIST_CYCLES:
        raise measure.MeasurementError(f"VC_LOW or VC_HIGH held for {comparator_run} cycles, where the logic would "
                                       f"move the band")
    counts = counts_between(measure.crossings(seconds, cnt, level), edges)
    expected = 2 + ((RATIO - 8) >> 2)
    active_from = wake_index + RING_START_CYCLES + 2
    lock_edge, lost_edge = lock_detector(flags, counts, expected, active_from)
    if lock_edge is None and seconds[-1] < stop - PERIOD:
        raise measure.MeasurementError("the run stopped on the settling rule before the lock detector found lock")

    # A loop that slipped has lost lock already, and its last errors are not read
    feedback_edges = measure.crossings(seconds, feedback, level)
    last = edges[-FINAL_CYCLES:]
    try:
        final_error = float(np.mean(measure.phase_errors(last, feedback_edges[feedback_edges > last[0] - PERIOD])))
    except measure.MeasurementError:
        final_error = float("nan")
    np.savetxt(Path(folder) / "relock_cycles.csv",
               np.column_stack([edges, flags, comparators, counts]), delimiter=",",
               header="reference_edge_s,flag,comparator,cnt_edges", comments="")
    return dict(
        relock_us=(edges[lock_edge] - request) * 1e6 if lock_edge is not None else float("nan"),
        locked_to_end=int(lock_edge is not None and lost_edge is None),
        flagged_cycles=int(np.count_nonzero(flags[active_from:])),
        comparator_run=comparator_run,
        final_error_ps=final_error * 1e12,
        droop_mv=droop * 1e3,
    )


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_wake"))
    folder.mkdir(parents=True, exist_ok=True)
    corner, settings = spice.corner()
    vdd = settings["vdd"]

    # The loop enters standby locked, so a held run at the preset moves the control voltage by the frequency error
    # it finds over the band's gain
    band, preset, gain = loop.preset(folder / "preset", vdd)
    held = loop.held_frequency(folder / "held", vdd, band, preset)
    vctrl = preset + (loop.TARGET_HZ - held) / gain
    say(f"band {band}: {held / 1e6:.2f} MHz held at {preset:.4f} V, standby from {vctrl:.4f} V")
    found = relock(folder / "relock", vdd, band, vctrl)

    print(f"run: wake bench at {corner}, {spice.core_view()}, other blocks schematic with estimated wire loads, "
          f"deck {folder / 'relock' / 'relock.sp'}")
    print(f"band = {band}")
    print(f"vctrl_preset = {preset:.4f}")
    print(f"vctrl_standby = {vctrl:.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
