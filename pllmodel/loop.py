import bisect
import math
import random
from dataclasses import dataclass

import numpy as np

from .parameters import BANDS, CODES, EXTRAPOLATION_V, Parameters

RATIOS = 8
CNT_PERIOD = 4


@dataclass(frozen=True)
class Controls:
    """The analog top's inputs as they stand at the reference rising edge that begins the cycle."""
    band: int
    ratio: int
    icp: int
    ring_en: bool
    pump_en: bool
    preset: bool
    div_rstb: bool

    def __post_init__(self):
        for name, top in (("band", BANDS), ("ratio", RATIOS), ("icp", CODES)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < top:
                raise ValueError(f"{name} must be a whole number 0 to {top - 1}, got {value!r}")
        for name in ("ring_en", "pump_en", "preset", "div_rstb"):
            if not isinstance(getattr(self, name), (bool, int, np.integer)) or getattr(self, name) not in (0, 1):
                raise ValueError(f"{name} must be 0 or 1, got {getattr(self, name)!r}")


@dataclass(frozen=True)
class Seen:
    cnt_edges: tuple
    fb_edges: tuple
    ph_early: bool
    ph_late: bool
    vc_low: bool
    vc_high: bool
    vctrl: float
    frequency_hz: float
    phase_error_s: float


class Network:
    """Filter and controller pole as x' = A x + u, with x = (VCTRL, C1 node, the ring's control), solved by modes
    so that a segment of constant pump current costs a few exponentials."""

    def __init__(self, parameters, preset):
        r, c1, c2 = parameters.filter.r_ohm, parameters.filter.c1_f, parameters.filter.c2_f
        pole = 2 * math.pi * parameters.controller_pole_hz
        matrix = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                           [1 / (r * c1), -1 / (r * c1), 0.0],
                           [pole, 0.0, -pole]])
        self.drive = 0.0
        if preset:
            matrix[0, 0] -= 1 / (parameters.preset_ohm * c2)
            self.drive = parameters.vmid_v / (parameters.preset_ohm * c2)

        # The controller pole can land on the filter's own mode, so it is moved by a part in a million there.
        filter_rates = np.abs(np.linalg.eigvals(matrix[:2, :2]))
        if np.any(np.abs(filter_rates - pole) < 1e-6 * pole):
            matrix[2, 0], matrix[2, 2] = pole * (1 + 1e-6), -pole * (1 + 1e-6)
        values, vectors = np.linalg.eig(matrix)
        order = np.argsort(-values.real)
        values, vectors = values[order].real, vectors[:, order].real
        inverse = np.linalg.inv(vectors)
        self.rates = tuple(float(value) if abs(value) > 1e-3 else 0.0 for value in values)
        self.vectors = vectors.tolist()
        self.inverse = inverse.tolist()
        self.current_share = tuple(row[0] / c2 for row in self.inverse)
        self.drive_share = tuple(row[0] * self.drive for row in self.inverse)
        self.ring_row = tuple(self.vectors[2])
        if self.rates[0] == 0.0 and self.drive_share[0] != 0.0:
            raise ValueError("a driven network cannot hold an integrating mode")

    def to_modes(self, state):
        return [sum(row[i] * state[i] for i in range(3)) for row in self.inverse]

    def to_state(self, modes):
        return [sum(self.vectors[i][j] * modes[j] for j in range(3)) for i in range(3)]

    def node(self, modes, index):
        row = self.vectors[index]
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def inputs(self, current):
        shares, drives = self.current_share, self.drive_share
        return (shares[0] * current + drives[0], shares[1] * current + drives[1], shares[2] * current + drives[2])

    def advance(self, modes, inputs, span):
        """Modes after span seconds, and the integral of the ring's control over the span."""
        rate0, rate1, rate2 = self.rates
        weight0, weight1, weight2 = self.ring_row
        mode0, mode1, mode2 = modes
        input0, input1, input2 = inputs
        if rate0 == 0.0:
            after0 = mode0 + input0 * span
            area = weight0 * (mode0 + input0 * span / 2) * span
        else:
            rest = input0 / rate0
            grown = math.exp(rate0 * span)
            after0 = (mode0 + rest) * grown - rest
            area = weight0 * ((mode0 + rest) * (grown - 1) / rate0 - rest * span)
        rest = input1 / rate1
        grown = math.exp(rate1 * span)
        after1 = (mode1 + rest) * grown - rest
        area += weight1 * ((mode1 + rest) * (grown - 1) / rate1 - rest * span)
        rest = input2 / rate2
        grown = math.exp(rate2 * span)
        after2 = (mode2 + rest) * grown - rest
        area += weight2 * ((mode2 + rest) * (grown - 1) / rate2 - rest * span)
        return (after0, after1, after2), area

    def ring_control(self, modes):
        weights = self.ring_row
        return weights[0] * modes[0] + weights[1] * modes[1] + weights[2] * modes[2]


class Loop:
    """The sampled loop, one reference cycle a call, from the measured parameters of one corner."""

    def __init__(self, parameters, seed=1, vctrl=0.0):
        if not isinstance(parameters, Parameters):
            raise TypeError("parameters must be a pllmodel.parameters.Parameters")
        self.parameters = parameters
        self.random = random.Random(seed)
        self.period = 1 / parameters.reference_hz
        self.networks = {False: Network(parameters, False), True: Network(parameters, True)}
        self._curves()
        self.time = 0.0
        self.network = self.networks[False]
        self.modes = self.network.to_modes([float(vctrl)] * 3)

        # ring, divider and detector
        self.phase = self.random.random()
        self.ring_from = math.inf
        self.ring_was = False
        self.held = True
        self.ratio = 0
        self.wanted_ratio = 0
        self.next_fb = None
        self.next_cnt = []
        self.pending_fb = []
        self.pending_cnt = []
        self.up_since = None
        self.down_since = None
        self.reset_at = None
        self.pump = (0.0, 0.0)
        self.pump_was = False
        self.standing_by = False
        self.woke_at = None
        self.delivered = 0.0
        self.reset_current = 0.0
        self.ph_early = False
        self.ph_late = False
        self.vc_low = False
        self.vc_high = False

    def use(self, parameters):
        """Carry on with other parameters, such as band curves at another temperature, from the same state."""
        state = self.network.to_state(self.modes)
        preset = self.network is self.networks[True]
        self.parameters = parameters
        self.period = 1 / parameters.reference_hz
        self.networks = {False: Network(parameters, False), True: Network(parameters, True)}
        self.network = self.networks[preset]
        self.modes = self.network.to_modes(state)
        self._curves()

    def set_band_curves(self, curves_hz):
        """New band curves on the same control points, such as those of another temperature."""
        self.parameters.band_curves_hz = [list(curve) for curve in curves_hz]
        self._curves()

    def _curves(self):
        parameters = self.parameters
        points = parameters.vctrl_points_v
        self.points = points
        self.reach = (points[0] - EXTRAPOLATION_V, points[-1] + EXTRAPOLATION_V)
        self.slopes = [[(curve[i + 1] - curve[i]) / (points[i + 1] - points[i]) for i in range(len(points) - 1)]
                       for curve in parameters.band_curves_hz]

    def ring(self, band, vctrl):
        """Frequency and local gain of the band at the ring's control voltage."""
        clamped = min(max(vctrl, self.reach[0]), self.reach[1])
        index = min(max(bisect.bisect_right(self.points, clamped) - 1, 0), len(self.points) - 2)
        slope = self.slopes[band][index]
        frequency = self.parameters.band_curves_hz[band][index] + slope * (clamped - self.points[index])
        return frequency, slope if clamped == vctrl else 0.0

    @classmethod
    def running(cls, parameters, controls, vctrl, phase_error_s, seed=1):
        """A loop in track at the control voltage, whose first feedback edge reaches the detector phase_error_s
        after the first reference edge (negative: before it)."""
        loop = cls(parameters, seed, vctrl)
        loop.held = False
        loop.ring_from = 0.0
        loop.ring_was = True
        loop.ratio = controls.ratio
        count = 8 + controls.ratio
        frequency, _ = loop.ring(controls.band, vctrl)
        crossing = phase_error_s - parameters.divider_delay_s
        loop.phase = count - frequency * crossing
        if crossing >= 0:
            loop._divider_from(0)
        else:
            loop._divider_from(count)
            if phase_error_s < 0:
                loop.down_since = phase_error_s
            else:
                loop.pending_fb.append(phase_error_s)
        loop.next_cnt = [edge for edge in loop.next_cnt if edge > loop.phase]
        return loop

    def _divider_from(self, base):
        """Divider state just after an FB edge at phase base: its CNT edges and the next FB edge. The last cell
        divides CNT by 2, or by 3 when RATIO2 is set, and the swallowed cycles lengthen the last CNT cycle."""
        cycles = 3 if self.ratio >= 4 else 2
        self.next_cnt = [base + CNT_PERIOD * index for index in range(1, cycles)]
        self.next_fb = base + 8 + self.ratio

    # ONE CYCLE

    def cycle(self, controls):
        parameters = self.parameters
        start = self.time
        end = start + self.period
        network = self.networks[bool(controls.preset) and start >= parameters.bias_settling_s]
        if network is not self.network:
            self.modes = network.to_modes(self.network.to_state(self.modes))
            self.network = network
        modes = self.modes
        cnt_edges, fb_edges = [], []
        completed = []
        self.wanted_ratio = controls.ratio

        # ring enable
        if controls.ring_en and not self.ring_was:
            self.ring_from = max(start + parameters.ring_start_s, parameters.bias_settling_s)
        self.ring_was = bool(controls.ring_en)

        # pump
        # A standby is a cycle with the ring, the pump and the preset all off. The first enable after it delivers
        # the pump's measured current after a wake, and an enable after PRESET its DC current.
        if controls.preset:
            self.standing_by = False
        elif not controls.ring_en and not controls.pump_en:
            self.standing_by = True
        if controls.pump_en and not self.pump_was:
            self.woke_at = start if self.standing_by else None
            self.standing_by = False
        self.pump_was = bool(controls.pump_en)
        vctrl = network.node(modes, 0)
        leakage = -parameters.leakage_a
        pumping = bool(controls.pump_en) and start >= parameters.bias_settling_s
        up_share, down_share = parameters.wake_share(start - self.woke_at) if self.woke_at is not None else (1.0, 1.0)
        up = up_share * parameters.up_current_a(controls.band, controls.icp, vctrl) if pumping else 0.0
        down = down_share * parameters.down_current_a(controls.band, controls.icp, vctrl) if pumping else 0.0
        self.pump = (up, down)

        # divider and detector reset
        if not controls.div_rstb:
            self.held = True
            self.next_fb, self.next_cnt = None, []
            self.pending_fb, self.pending_cnt = [], []
            self.up_since = self.down_since = self.reset_at = None
            self.delivered = self.reset_current = 0.0
            self.ph_early = self.ph_late = False
        elif self.held:
            # Released on this reference edge: the detector misses the edge, and the divider counts from here.
            self.held = False
            self.ratio = controls.ratio
            self._divider_from(math.ceil(self.phase) - 1)
        else:
            self._reference_edge(start)

        # SEGMENTS OF CONSTANT PUMP CURRENT
        now = start
        while now < end:
            stop = end
            if self.pending_fb and self.pending_fb[0] < stop:
                stop = self.pending_fb[0]
            if self.reset_at is not None and self.reset_at < stop:
                stop = self.reset_at
            running = controls.ring_en and now >= self.ring_from
            if controls.ring_en and not running and now < self.ring_from < stop:
                stop = self.ring_from
            stop = max(stop, now)

            # One side alone carries its DC current, and the reset segment the rest of the cycle's charge.
            side = 0.0
            if self.reset_at is not None:
                side = self.reset_current
            elif self.up_since is not None:
                side = up
            elif self.down_since is not None:
                side = -down
            inputs = network.inputs(leakage + side)

            if running:
                control = network.ring_control(modes)
                frequency, gain = self.ring(controls.band, control)
                offset = frequency - gain * control
                stop = self._crossings(network, modes, inputs, now, stop, offset, gain, cnt_edges)
                modes, area = network.advance(modes, inputs, stop - now)
                self.phase += offset * (stop - now) + gain * area
            else:
                modes, _ = network.advance(modes, inputs, stop - now)
            if self.reset_at is None:
                self.delivered += side * (stop - now)
            now = stop

            # events at the segment's end
            if self.reset_at is not None and self.reset_at <= now:
                self._reset(completed)
            while self.pending_fb and self.pending_fb[0] <= now:
                fb_edges.append(self.pending_fb.pop(0))
                self._feedback_edge(fb_edges[-1])

        # CNT edges that the divider delay carries into the next cycle
        every = self.pending_cnt + cnt_edges
        cnt_edges = [edge for edge in every if edge < end]
        self.pending_cnt = [edge for edge in every if edge >= end]

        self.modes = modes
        self.time = end
        vctrl = network.node(modes, 0)
        self._comparators(vctrl)
        running = controls.ring_en and end >= self.ring_from
        frequency = self.ring(controls.band, network.node(modes, 2))[0] if running else 0.0
        return Seen(
            cnt_edges=tuple(edge - start for edge in cnt_edges),
            fb_edges=tuple(edge - start for edge in fb_edges),
            ph_early=self.ph_early,
            ph_late=self.ph_late,
            vc_low=self.vc_low,
            vc_high=self.vc_high,
            vctrl=vctrl,
            frequency_hz=frequency,
            phase_error_s=completed[-1] if completed else math.nan,
        )

    def _crossings(self, network, modes, inputs, now, stop, offset, gain, cnt_edges):
        """Record every divider threshold that the ring's phase passes before stop; an FB edge that reaches the
        detector earlier ends the segment there."""
        delay = self.parameters.divider_delay_s
        reached = None
        while self.next_fb is not None:
            if reached is None:
                _, area = network.advance(modes, inputs, stop - now)
                reached = self.phase + offset * (stop - now) + gain * area
            target = min(self.next_cnt[0], self.next_fb) if self.next_cnt else self.next_fb
            if target > reached:
                return stop
            # A CNT edge only needs to be counted, so the secant guess serves; an FB edge sets the phase error.
            advance, span = target - self.phase, stop - now
            if self.next_cnt and self.next_cnt[0] <= self.next_fb:
                self.next_cnt.pop(0)
                cnt_edges.append(now + span * advance / (reached - self.phase) + delay)
                continue
            moment = now + self._solve(network, modes, inputs, advance, reached - self.phase, span, offset, gain)
            cnt_edges.append(moment + delay)
            self.pending_fb.append(moment + delay)

            # The divider takes a new ratio at its FB edge.
            self.ratio = self.wanted_ratio
            self._divider_from(self.next_fb)
            if moment + delay < stop:
                stop = moment + delay
                reached = None
        return stop

    def _solve(self, network, modes, inputs, advance, whole, span, offset, gain):
        """Time within the span at which the phase has grown by advance cycles, of the whole that the span gives:
        a secant guess, then Newton on the monotonic phase."""
        moment = span * advance / whole if whole > 0 else span
        for _ in range(3):
            after, area = network.advance(modes, inputs, moment)
            rate = offset + gain * network.ring_control(after)
            if rate <= 0:
                break
            step = (offset * moment + gain * area - advance) / rate
            moment = min(max(moment - step, 0.0), span)
            if abs(step) < 1e-13:
                break
        return moment

    # DETECTOR

    def _reference_edge(self, moment):
        if self.reset_at is not None or self.up_since is not None:
            return
        self.up_since = moment
        if self.down_since is not None:
            self._start_reset(moment)

    def _feedback_edge(self, moment):
        if self.held or self.reset_at is not None or self.down_since is not None:
            return
        self.down_since = moment
        if self.up_since is not None:
            self._start_reset(moment)

    def _start_reset(self, moment):
        """The second edge knows the error, so the reset segment carries what the measured charge per cycle
        still wants after the first side's DC current."""
        parameters = self.parameters
        up, down = self.pump
        wanted = parameters.charge(self.down_since - self.up_since, up, down)
        self.reset_current = (wanted - self.delivered) / parameters.reset_delay_s
        self.reset_at = moment + parameters.reset_delay_s

    def _reset(self, completed):
        error = self.down_since - self.up_since
        window = self.parameters.detector_window_s
        self.ph_late = error > window
        self.ph_early = error < -window
        completed.append(error)
        self.up_since = self.down_since = self.reset_at = None
        self.delivered = self.reset_current = 0.0

    def _comparators(self, vctrl):
        parameters = self.parameters
        if vctrl < parameters.vc_low_v:
            self.vc_low = True
        elif vctrl > parameters.vc_low_v + parameters.vc_low_hysteresis_v:
            self.vc_low = False
        if vctrl > parameters.vc_high_v:
            self.vc_high = True
        elif vctrl < parameters.vc_high_v - parameters.vc_high_hysteresis_v:
            self.vc_high = False
