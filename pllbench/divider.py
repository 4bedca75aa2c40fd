import math
import os
import sys
from pathlib import Path

import numpy as np

from pllbench import measure, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_div"))

SCHEDULE = [8, 9, 10, 11, 12]
REQUIRED_MARGIN = 1.1
SEARCH_SPAN = 2.0
SPEED_POINTS = 3
NOMINAL = 480e6
STEPS_PER_CYCLE = 50
EDGE = 100e-12
RELEASE_CYCLES = 1.75
RESET_CYCLES = 4
DELAY_PERIODS = 3
# Releases fall at these fractions of an input period after a rising edge, one for each ratio in SCHEDULE.
RELEASE_PHASES = [0.1, 0.3, 0.45, 0.65, 0.85]

# ring top: band 15 at the top of the control range
TOP_CONTROL = 0.95
RING_ENABLE = 2e-9
RING_START = 35e-9
RING_WINDOW = 15e-9
RING_STEP = 40e-12
MINIMUM_SWING = 0.1


# DECK PARTS

def digital(name, node, points):
    """A PWL source with real edges behind a kit buffer; points are (time, level 0 or 1)."""
    wave = ["0", "0" if points[0][1] == 0 else "{vdd}"]
    for time, level in points[1:]:
        old = wave[-1]
        wave += [f"{time:.6g}", old, f"{time + EDGE:.6g}", "{vdd}" if level else "0"]
    return [f"V{name} {name}_source 0 pwl({' '.join(wave)})", f"X{name} {node} {name}_source VDD 0 sg13g2_buf_1"]


def ratio_inputs(changes):
    """RATIO0 to RATIO2 from a list of (time, ratio), the first at time zero."""
    lines = []
    for bit in range(3):
        points = [(time, ((ratio - 8) >> bit) & 1) for time, ratio in changes]
        lines += digital(f"ratio{bit}", f"RATIO{bit}", points)
    return lines


def divider_and_loads(clock):
    """The divider on its own supply, FB and CNT each into a kit inverter, with the analog top's wire loads."""
    return [f"Xdiv VDD_DIV 0 {clock} RATIO0 RATIO1 RATIO2 DIV_RSTB FB CNT divider",
            "Vdiv VDD VDD_DIV 0",
            f"Cw_clk_div {clock} 0 8f",
            "Cw_fb FB 0 12f",
            "Cw_cnt CNT 0 20f",
            "Xfb_load fb_logic FB VDD 0 sg13g2_inv_1",
            "Xcnt_load cnt_logic CNT VDD 0 sg13g2_inv_1"]


def kit_clock(frequency):
    """CLK_DIV from a kit buffer, as a stand-in for the real buffer at any frequency."""
    period = 1 / frequency
    edge = min(EDGE, period / 4)
    return [f"Vclock clock_source 0 pulse(0 {{vdd}} 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
            "Xclock CLK_DIV clock_source VDD 0 sg13g2_buf_4"]


def simulate(name, body, step, stop, saved, folder, cells=("vco_buffer", "div23"), options=()):
    folder = Path(folder)
    for stale in folder.glob(f"{name}*.txt"):
        stale.unlink()
    lines = [f"* {name}", *spice.header_lines(list(cells)), spice.parent("divider"),
             "VDD VDD 0 {vdd}", *body,
             ".option method=trap", *options,
             ".control", f"tran {step:.6g} {stop:.6g}",
             f"wrdata {name}.txt {' '.join(saved)}", ".endc", ".end", ""]
    spice.run("\n".join(lines), folder, name)
    table = measure.read_table(folder / f"{name}.txt", 2 * len(saved))
    return table[:, 0], {signal: table[:, 2 * index + 1] for index, signal in enumerate(saved)}


# RING TOP

def ring_top(vdd, folder):
    """CLK_DIV frequency of the real ring in band 15 at the top of the control range, through the real buffer."""
    kick = f"PWL(0 0 {RING_ENABLE - 1e-9} 0 {RING_ENABLE - 1e-9 + EDGE} {vdd} {RING_ENABLE} {vdd} {RING_ENABLE + EDGE} 0)"
    inputs = {"ring_en": kick, "div_rstb": 0, "ratio0": vdd, "ratio1": vdd, "ratio2": 0}
    inputs.update({f"band{bit}": 0 for bit in range(4)})
    body = [f"Vcontrol control 0 {TOP_CONTROL}", "Rcontrol control VCTRL 3k", "Ccontrol VCTRL 0 0.2p",
            *spice.inverter_drives(inputs),
            "Xbias VDD 0 ibias_vco ibias_cp vmid vref_low vref_high bias",
            "Xcore VDD 0 VCTRL band0 band1 band2 band3 ring_en ibias_vco iband_cp OUTP OUTN vco_core",
            "Xbuffer VDD 0 OUTP OUTN CLK_DIV clk_out vco_buffer",
            "Xdiv VDD 0 CLK_DIV ratio0 ratio1 ratio2 div_rstb fb cnt divider",
            "Cclk_out clk_out 0 115f",
            "Xpump_diode iband_cp iband_cp VDD VDD sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u",
            "Xpump_bias ibias_cp ibias_cp 0 0 sg13_lv_nmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u",
            "Cw_outp OUTP 0 10f", "Cw_outn OUTN 0 10f", "Cw_clk_div CLK_DIV 0 8f", "Cw_fb fb 0 12f", "Cw_cnt cnt 0 20f",
            "Cw_ibias_vco ibias_vco 0 10f", "Cw_iband_cp iband_cp 0 15f"]
    stop = RING_START + RING_WINDOW

    # The operating point of this deck does not converge at ss and -40 C without a shunt on every node.
    # 10 Gohm draws at most 0.1 nA, under 0.01% of the smallest bias current.
    time, wave = simulate("ring_top", body, RING_STEP, stop, ["v(clk_div)", "v(outp)", "v(outn)"], folder,
                          cells=("bias", "vco_core", "vco_buffer", "div23"), options=(".option rshunt=1e10",))
    inside = time >= RING_START
    swing = np.ptp(wave["v(outp)"][inside] - wave["v(outn)"][inside])
    if swing < MINIMUM_SWING:
        raise measure.MeasurementError(f"ring_top: the ring swings {swing:.3g} V")
    return measure.frequency(time, wave["v(clk_div)"], vdd / 2, RING_START, stop)


# COUNTING

def edge_counts(clock_edges, feedback_edges, period):
    """Input rising edges in each FB period.

    The FB delay can be near a whole input period, so each count runs between points half a period after the input
    edge that made each FB edge, found from the mean phase of FB against the input.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if clock_edges.size < 2 or feedback_edges.size < 2:
        raise measure.MeasurementError(f"{clock_edges.size} input and {feedback_edges.size} FB edges, at least 2 of each are needed")
    if not period > 0:
        raise measure.MeasurementError(f"the period must be positive, got {period}")
    phases = 2 * np.pi * (feedback_edges - clock_edges[0]) / period
    mean_phase = np.angle(np.mean(np.exp(1j * phases)))
    lag = (np.angle(np.exp(1j * (phases - mean_phase))) + mean_phase) * period / (2 * np.pi)
    bounds = feedback_edges - lag + period / 2
    return [int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
            for start, stop in zip(bounds[:-1], bounds[1:])]


def counts_right(frequency, vdd, folder):
    """One run through every ratio, each change made halfway through an FB period, and every period counted."""
    period = 1 / frequency
    release = RELEASE_CYCLES * period
    first = release + SCHEDULE[0] * period
    starts = first + period * np.concatenate([[0], np.cumsum(SCHEDULE)])
    changes = [(0.0, SCHEDULE[0])] + [(starts[k] + SCHEDULE[k] * period / 2, SCHEDULE[k + 1])
                                      for k in range(len(SCHEDULE) - 1)]
    body = [*kit_clock(frequency),
            *digital("reset", "DIV_RSTB", [(0.0, 0), (release, 1)]),
            *ratio_inputs(changes),
            *divider_and_loads("CLK_DIV")]
    stop = starts[-1] + 3 * period
    time, wave = simulate(f"speed_{frequency / 1e6:.0f}", body, period / STEPS_PER_CYCLE, stop,
                          ["v(clk_div)", "v(fb)"], folder)
    clock_edges = measure.crossings(time, wave["v(clk_div)"], vdd / 2)
    feedback_edges = measure.crossings(time, wave["v(fb)"], vdd / 2)
    if feedback_edges.size < 2:
        return False
    return edge_counts(clock_edges, feedback_edges, period) == SCHEDULE


def highest_frequency(required, vdd, folder):
    """Bisection on a log scale from the requirement up to twice it, bounded by SPEED_POINTS runs.

    Returns the highest passing point and whether it is the top of the search, which makes it a lower bound.
    """
    if not counts_right(required, vdd, folder):
        return 0.0, False
    low, high = required, required * SEARCH_SPAN
    if counts_right(high, vdd, folder):
        return high, True
    for _ in range(SPEED_POINTS - 2):
        middle = math.sqrt(low * high)
        if counts_right(middle, vdd, folder):
            low = middle
        else:
            high = middle
    return low, False


# DELAY

def delays(clock_edges, feedback_edges, period):
    """For each FB rising edge, the time since the input rising edge that made it, the last one within a period."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    result = []
    for edge in np.asarray(feedback_edges, dtype=float):
        before = clock_edges[clock_edges < edge]
        if before.size == 0:
            raise measure.MeasurementError(f"no input edge before the FB edge at {edge:g} s")
        result.append(edge - before[-1])
    if not result:
        raise measure.MeasurementError("there are no FB edges")
    if max(result) >= period:
        raise measure.MeasurementError("an FB edge comes more than a period after the last input edge")
    return np.array(result)


def delay_s(vdd, folder):
    """CLK_DIV rising edge to FB rising edge at 480 MHz, ratio 8, mean over the FB edges after the first.

    The first FB edge after release comes a little early at slow, so it is counted but not timed.
    """
    period = 1 / NOMINAL
    release = RELEASE_CYCLES * period
    stop = release + (DELAY_PERIODS * SCHEDULE[0] + 2) * period
    body = [*kit_clock(NOMINAL),
            *digital("reset", "DIV_RSTB", [(0.0, 0), (release, 1)]),
            *ratio_inputs([(0.0, SCHEDULE[0])]),
            *divider_and_loads("CLK_DIV")]
    time, wave = simulate("delay", body, period / STEPS_PER_CYCLE, stop, ["v(clk_div)", "v(fb)"], folder)
    clock_edges = measure.crossings(time, wave["v(clk_div)"], vdd / 2)
    feedback_edges = measure.crossings(time, wave["v(fb)"], vdd / 2)
    feedback_edges = feedback_edges[feedback_edges > release]
    if feedback_edges.size < DELAY_PERIODS:
        raise measure.MeasurementError(f"{feedback_edges.size} FB edges after release, {DELAY_PERIODS} expected")
    if edge_counts(clock_edges, feedback_edges, period) != [SCHEDULE[0]] * (feedback_edges.size - 1):
        raise measure.MeasurementError("the divider does not count 8 in the delay run")
    return float(np.mean(delays(clock_edges, feedback_edges[1:], period)))


# FIRST FB EDGE

def first_fb_edge(vdd, folder):
    """Input rising edges from each release to the first FB rising edge, one reset and release for each ratio, and
    the mean delay from input edge to FB edge at the second FB edge after each release, which is in steady state.

    Each release falls at its own phase of the input period, and FB and CNT must stay high while DIV_RSTB is low.
    """
    period = 1 / NOMINAL
    resets, changes, points = [], [(0.0, SCHEDULE[0])], [(0.0, 0)]
    cycle = 0
    for ratio, phase in zip(SCHEDULE, RELEASE_PHASES):
        reset = (cycle + 0.5) * period
        release = (cycle + RESET_CYCLES + phase) * period
        if cycle:
            points.append((reset, 0))
            changes.append((reset + period, ratio))
        points.append((release, 1))
        resets.append(reset)
        cycle += RESET_CYCLES + 2 * ratio + 2
    body = [*kit_clock(NOMINAL),
            *digital("reset", "DIV_RSTB", points),
            *ratio_inputs(changes),
            *divider_and_loads("CLK_DIV")]
    saved = ["v(clk_div)", "v(fb)", "v(cnt)", "v(div_rstb)"]
    time, wave = simulate("first_edge", body, period / STEPS_PER_CYCLE, cycle * period, saved, folder)

    level = vdd / 2
    clock_edges = measure.crossings(time, wave["v(clk_div)"], level)
    feedback_edges = measure.crossings(time, wave["v(fb)"], level)
    released = measure.crossings(time, wave["v(div_rstb)"], level)
    if released.size != len(SCHEDULE):
        raise measure.MeasurementError(f"{released.size} releases of DIV_RSTB, {len(SCHEDULE)} expected")
    counts, lags = [], []
    for reset, release in zip(resets, released):
        held = (time > reset + period) & (time < release)
        if min(wave["v(fb)"][held].min(), wave["v(cnt)"][held].min()) < 0.9 * vdd:
            raise measure.MeasurementError("first_edge: DIV_RSTB does not hold FB and CNT high")
        after = feedback_edges[feedback_edges > release]
        if after.size == 0:
            raise measure.MeasurementError(f"no FB edge after the release at {release:g} s")
        counts.append(int(np.count_nonzero((clock_edges > release) & (clock_edges <= after[0]))))
        if after.size < 2:
            raise measure.MeasurementError(f"one FB edge after the release at {release:g} s, 2 expected")
        lags.extend(delays(clock_edges, after[1:2], period))
    return counts, float(np.mean(lags))


def figures(vdd, folder, release=False):
    results = {}
    top = ring_top(vdd, folder)
    results["ring_top_mhz"] = top / 1e6

    fastest, bound = highest_frequency(REQUIRED_MARGIN * top, vdd, folder)
    results["fmax_ghz"] = fastest / 1e9
    results["fmax_is_search_top"] = int(bound)
    results["speed_margin_pct"] = 100 * (fastest / top - 1)
    results["delay_ps"] = 1e12 * delay_s(vdd, folder)

    # The release run takes as long as the rest together, so sign-off leaves it to runs by hand.
    if release:
        counts, delay = first_fb_edge(vdd, folder)
        results["first_fb_edge_errors"] = sum(count != ratio for ratio, count in zip(SCHEDULE, counts))
        results["release_delay_ps"] = 1e12 * delay
    return results


def main():
    _, settings = spice.corner()
    try:
        results = figures(settings["vdd"], FOLDER, release="--release" in sys.argv[1:])
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
