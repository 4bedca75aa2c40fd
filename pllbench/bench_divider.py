import math
import os
from pathlib import Path

import numpy as np

from pllbench import measure, spice

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "/tmp/run_div"))

# Highest ring frequency at each corner, taken from the frequency plan until the oscillator bench measures it.
RING_TOP = {"tt": 1.5e9 / 1.1, "slow": 1.0e9, "fast": 1.35e9}
REQUIRED_MARGIN = 1.1
SCHEDULE = [8, 9, 10, 11, 12]
SPEED_POINTS = 3
SEARCH_SPAN = 2.0
NOMINAL = 480e6
NOMINAL_RATIO = 8
NOMINAL_PERIODS = 2
STEPS_PER_CYCLE = 50
EDGE = 100e-12
RELEASE_CYCLES = 1.75
RESET_CYCLES = 4
# Releases fall at these fractions of an input period after a rising edge, one for each ratio in SCHEDULE.
RELEASE_PHASES = [0.1, 0.3, 0.45, 0.65, 0.85]


# DECK PARTS

def ring_levels(vdd):
    """High and low levels of the ring outputs, the low one tracking the supply as the swing controller sets it."""
    return vdd, 0.75 + 0.9 * (vdd - 1.2)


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
    """The divider on its own supply, its outputs loaded with the wire and the gates they drive."""
    return [f"Xdiv VDD_DIV 0 {clock} RATIO0 RATIO1 RATIO2 DIV_RSTB FB CNT divider",
            "Vdiv VDD VDD_DIV 0",
            f"Cclock {clock} 0 8f",
            "Cfb FB 0 20f",
            "Ccnt CNT 0 25f"]


def simulate(name, body, period, stop, saved, measures=()):
    for stale in FOLDER.glob(f"{name}*.txt"):
        stale.unlink()
    lines = [f"* {name}", *spice.header_lines(["vco_buffer", "div23", "divider"]),
             "VDD VDD 0 {vdd}", *body,
             ".option method=trap",
             ".control", f"tran {period / STEPS_PER_CYCLE:.6g} {stop:.6g}", *measures,
             f"wrdata {name}.txt {' '.join(saved)}", ".endc", ".end", ""]
    log = spice.run("\n".join(lines), FOLDER, name)
    table = measure.read_table(FOLDER / f"{name}.txt", 2 * len(saved))
    return log, table[:, 0], {signal: table[:, 2 * index + 1] for index, signal in enumerate(saved)}


# COUNTING

def edge_counts(clock_edges, feedback_edges, period):
    """Input rising edges in each FB period.

    The FB delay can be near a whole input period, so each count runs between points half a period after the input
    edge that made each FB edge, found from the mean phase of FB against the input.
    """
    phases = 2 * np.pi * (feedback_edges - clock_edges[0]) / period
    mean_phase = np.angle(np.mean(np.exp(1j * phases)))
    lag = (np.angle(np.exp(1j * (phases - mean_phase))) + mean_phase) * period / (2 * np.pi)
    bounds = feedback_edges - lag + period / 2
    return [int(np.count_nonzero((clock_edges > start) & (clock_edges <= stop)))
            for start, stop in zip(bounds[:-1], bounds[1:])]


def counts_right(frequency, vdd):
    """One run through every ratio, each change made halfway through an FB period, and every period counted."""
    period = 1 / frequency
    release = RELEASE_CYCLES * period
    first = release + SCHEDULE[0] * period
    starts = first + period * np.concatenate([[0], np.cumsum(SCHEDULE)])
    changes = [(0.0, SCHEDULE[0])] + [(starts[k] + SCHEDULE[k] * period / 2, SCHEDULE[k + 1])
                                      for k in range(len(SCHEDULE) - 1)]
    edge = min(EDGE, period / 4)
    body = [f"Vclock clock_source 0 pulse(0 {{vdd}} 0 {edge:.6g} {edge:.6g} {period / 2 - edge:.6g} {period:.6g})",
            "Xclock CLK_DIV clock_source VDD 0 sg13g2_buf_4",
            *digital("reset", "DIV_RSTB", [(0.0, 0), (release, 1)]),
            *ratio_inputs(changes),
            *divider_and_loads("CLK_DIV")]
    stop = starts[-1] + 3 * period
    _, time, wave = simulate(f"speed_{frequency / 1e6:.0f}", body, period, stop, ["v(clk_div)", "v(fb)"])
    clock_edges = measure.crossings(time, wave["v(clk_div)"], vdd / 2)
    feedback_edges = measure.crossings(time, wave["v(fb)"], vdd / 2)
    return edge_counts(clock_edges, feedback_edges, period) == SCHEDULE


def highest_frequency(required, vdd):
    """Bisection on a log scale around the requirement, bounded by SPEED_POINTS runs."""
    if counts_right(required, vdd):
        low, high, passing = required, required * SEARCH_SPAN, required
    else:
        low, high, passing = required / SEARCH_SPAN, required, 0.0
    for _ in range(SPEED_POINTS - 1):
        middle = math.sqrt(low * high)
        if counts_right(middle, vdd):
            low = passing = middle
        else:
            high = middle
    return passing


# NOMINAL RUN

def nominal(vdd):
    """The real buffer from a ring-like source at 480 MHz into the divider, with 100 fF and its wire on CLK_OUT."""
    period = 1 / NOMINAL
    high, low = ring_levels(vdd)
    middle, amplitude = (high + low) / 2, (high - low) / 2

    # release in the low half of CLK_DIV, well clear of a rising edge
    release = (RELEASE_CYCLES + 1) * period
    stop = release + (2 + (NOMINAL_PERIODS + 1) * NOMINAL_RATIO) * period
    window = f"from={stop - 2 * NOMINAL_RATIO * period:.6g} to={stop:.6g}"

    # The ring stage's triode loads give it about 3 kohm of output resistance.
    body = [f"Vring_plus ring_plus 0 sin({middle:.6g} {amplitude:.6g} {NOMINAL:.6g} 0 0 0)",
            f"Vring_minus ring_minus 0 sin({middle:.6g} {amplitude:.6g} {NOMINAL:.6g} 0 0 180)",
            "Rring_plus ring_plus OUTP 3k",
            "Rring_minus ring_minus OUTN 3k",
            "Xbuf VDD_BUF 0 OUTP OUTN CLK_DIV CLK_OUT vco_buffer",
            "Vbuf VDD VDD_BUF 0",
            "Cring_plus OUTP 0 10f",
            "Cring_minus OUTN 0 10f",
            "Cout CLK_OUT 0 115f",
            *digital("reset", "DIV_RSTB", [(0.0, 0), (release, 1)]),
            *ratio_inputs([(0.0, NOMINAL_RATIO)]),
            *divider_and_loads("CLK_DIV")]
    measures = [f"meas tran buffer_current avg i(Vbuf) {window}", f"meas tran divider_current avg i(Vdiv) {window}"]
    saved = ["v(outp)", "v(outn)", "v(clk_div)", "v(clk_out)", "v(fb)", "v(cnt)", "v(div_rstb)"]
    log, time, wave = simulate("nominal", body, period, stop, saved, measures)
    values = spice.measures(log)
    if "buffer_current" not in values or "divider_current" not in values:
        raise spice.SimulationError("nominal: a current measure failed")

    level = vdd / 2
    clock_edges = measure.crossings(time, wave["v(clk_div)"], level)
    feedback_edges = measure.crossings(time, wave["v(fb)"], level)
    released = measure.crossings(time, wave["v(div_rstb)"], level)[0]
    ring_edges = measure.crossings(time, wave["v(outp)"] - wave["v(outn)"], 0.0)

    # reset, counting and CNT
    held = time < released
    if min(wave["v(fb)"][held].min(), wave["v(cnt)"][held].min()) < 0.9 * vdd:
        raise spice.SimulationError("nominal: DIV_RSTB does not hold FB and CNT high")
    if len(feedback_edges) < NOMINAL_PERIODS + 1 or edge_counts(clock_edges, feedback_edges, period) != [NOMINAL_RATIO] * NOMINAL_PERIODS:
        raise spice.SimulationError("nominal: the divider does not count the nominal ratio")
    count_edges = measure.crossings(time, wave["v(cnt)"], level)
    if edge_counts(count_edges, feedback_edges, period) != [2] * NOMINAL_PERIODS:
        raise spice.SimulationError("nominal: CNT does not make two cycles in each FB period at ratio 8")

    # CLK_OUT over the measured window
    start = stop - 2 * NOMINAL_RATIO * period
    rises = measure.crossings(time, wave["v(clk_out)"], level)
    falls = measure.crossings(time, wave["v(clk_out)"], level, "fall")
    rises = rises[rises >= start]
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1]]
    duty = np.mean(np.array(highs) / np.diff(rises))

    # The FB delay is under one period at 480 MHz, so the input edge that made each FB edge is the one before it.
    divider_delay = np.mean([edge - clock_edges[clock_edges < edge][-1] for edge in feedback_edges])
    buffer_delay = np.mean([edge - ring_edges[ring_edges < edge][-1] for edge in clock_edges[clock_edges > start]])
    return {"buffer.duty_pct": 100 * duty,
            "buffer.supply_ua": 1e6 * values["buffer_current"],
            "divider.supply_ua": 1e6 * values["divider_current"],
            "buffer.delay_ps": 1e12 * buffer_delay,
            "divider.delay_ps": 1e12 * divider_delay}


# FIRST FB EDGE

def first_fb_edge(vdd):
    """Input rising edges from each release to the first FB rising edge, one reset and release for each ratio.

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
        cycle += RESET_CYCLES + ratio + 2
    stop = cycle * period
    body = [f"Vclock clock_source 0 pulse(0 {{vdd}} 0 {EDGE:.6g} {EDGE:.6g} {period / 2 - EDGE:.6g} {period:.6g})",
            "Xclock CLK_DIV clock_source VDD 0 sg13g2_buf_4",
            *digital("reset", "DIV_RSTB", points),
            *ratio_inputs(changes),
            *divider_and_loads("CLK_DIV")]
    saved = ["v(clk_div)", "v(fb)", "v(cnt)", "v(div_rstb)"]
    _, time, wave = simulate("first_edge", body, period, stop, saved)

    level = vdd / 2
    clock_edges = measure.crossings(time, wave["v(clk_div)"], level)
    feedback_edges = measure.crossings(time, wave["v(fb)"], level)
    released = measure.crossings(time, wave["v(div_rstb)"], level)
    counts = []
    for reset, release in zip(resets, released):
        held = (time > reset + period) & (time < release)
        if min(wave["v(fb)"][held].min(), wave["v(cnt)"][held].min()) < 0.9 * vdd:
            raise spice.SimulationError("first_edge: DIV_RSTB does not hold FB and CNT high")

        # The FB delay is under one period at 480 MHz, so the input edge that made the first FB edge is the last one before it.
        first = feedback_edges[feedback_edges > release][0]
        counts.append(int(np.count_nonzero((clock_edges > release) & (clock_edges <= first))))
    return counts


def main():
    name, settings = spice.corner()
    vdd = settings["vdd"]
    figures = nominal(vdd)
    counts = first_fb_edge(vdd)
    for ratio, count in zip(SCHEDULE, counts):
        figures[f"divider.first_fb_edge_{ratio}"] = count
    figures["divider.first_fb_edge_errors"] = sum(count != ratio for ratio, count in zip(SCHEDULE, counts))
    ring_top = RING_TOP.get(name, RING_TOP["tt"])
    fastest = highest_frequency(REQUIRED_MARGIN * ring_top, vdd)
    figures["divider.fmax_ghz"] = fastest / 1e9
    figures["divider.speed_margin_pct"] = 100 * (fastest / ring_top - 1)
    for figure, value in figures.items():
        print(f"{figure} = {value:.4g}")


if __name__ == "__main__":
    main()
