import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

from pllbench.logic import LogicBenchError, case_results, unknown_outputs, worst_times
from pllmodel.parameters import Parameters

import harness

RESULTS = """<testsuites><testsuite name="cases">
<testcase name="first" classname="cases"/>
<testcase name="second" classname="cases"><failure message="lock dropped&#10;trace"/></testcase>
<testcase name="third" classname="cases"><error message="crashed"/></testcase>
</testsuite></testsuites>"""


def hand_made():
    """A small parameter set of straight band curves and a linear pump, independent of the committed sets."""
    points = [0.70, 0.82, 0.95]
    errors = [-1e-9, -50e-12, -20e-12, 0.0, 20e-12, 50e-12, 1e-9]
    pump = {3: [[20e-6] * 3 for _ in range(16)]}
    return Parameters(
        corner="hand", temp=27.0, vdd=1.2, reference_hz=40e6, vctrl_points_v=points,
        band_curves_hz=[[300e6 + 30e6 * band + 300e6 * (v - 0.82) for v in points] for band in range(16)],
        controller_pole_hz=50e6, pump_vctrl_points_v=points, pump_up_a=pump, pump_down_a=pump,
        charge_errors_s=errors, charge_c=[20e-6 * error for error in errors], charge_code=3, charge_band=5,
        charge_vctrl_v=0.82, charge_up_a=20e-6, charge_down_a=20e-6, pump_leakage_a=0.0, filter_leakage_a=0.0,
        filter=dict(r_ohm=13e3, c1_f=44e-12, c2_f=1.4e-12), detector_window_s=1e-9, reset_delay_s=400e-12,
        vc_low_v=0.74, vc_low_hysteresis_v=0.004, vc_high_v=0.91, vc_high_hysteresis_v=0.004, vmid_v=0.82,
        preset_ohm=100.0, divider_delay_s=0.5e-9, bias_settling_s=0.0, ring_start_s=100e-9, source="unit test")


# RESET TEST OUTPUT
def test_unknown_outputs_read():
    assert unknown_outputs("start\nunknown_outputs = 3\n$finish called\n") == 3
    assert unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 0\n"])
def test_unknown_outputs_garbled(text):
    with pytest.raises(LogicBenchError):
        unknown_outputs(text)


# CASE RESULTS
def test_case_results(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert case_results(path) == [("first", True, ""), ("second", False, "lock dropped"), ("third", False, "crashed")]


@pytest.mark.parametrize("text", [None, RESULTS[:60], "<testsuites></testsuites>"])
def test_case_results_missing_or_garbled(tmp_path, text):
    path = tmp_path / "results.xml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LogicBenchError):
        case_results(path)


# WORST TIMES
def test_worst_times_both_orders():
    rising = dict(lock_us={8: 5.0, 9: 6.0, 10: 7.0, 11: 8.0, 12: 9.5}, relock_us={8: 1.0, 9: 1.1, 10: 1.2, 11: 1.3, 12: 1.9})
    falling = {name: {ratio: times[20 - ratio] for ratio in times} for name, times in rising.items()}
    assert worst_times(rising) == dict(lock_us=9.5, relock_us=1.9)
    assert worst_times(falling) == dict(lock_us=9.5, relock_us=1.9)


def test_worst_times_reads_json_keys():
    times = dict(lock_us={str(ratio): 4.0 for ratio in range(8, 13)}, relock_us={str(ratio): 1.0 for ratio in range(8, 13)})
    assert worst_times(times) == dict(lock_us=4.0, relock_us=1.0)


@pytest.mark.parametrize("times", [
    {},
    dict(lock_us={8: 5.0, 9: 5.0, 10: 5.0, 11: 5.0}, relock_us={ratio: 1.0 for ratio in range(8, 13)}),
    dict(lock_us={ratio: 5.0 for ratio in range(8, 13)}, relock_us={8: 0.0, 9: 1.0, 10: 1.0, 11: 1.0, 12: 1.0}),
])
def test_worst_times_incomplete(times):
    with pytest.raises(LogicBenchError):
        worst_times(times)


# CNT DRIVE
def cnt_events(edges_s, previous_rise_ps, held=False):
    bench = harness.Bench(None, hand_made())
    bench.cycle = 10
    bench.controls = SimpleNamespace(div_rstb=not held)
    bench.last_rise_ps = None if previous_rise_ps is None else 10 * harness.REFERENCE_PS + previous_rise_ps
    seen = SimpleNamespace(cnt_edges=tuple(edges_s), ph_early=False, ph_late=True, vc_low=False, vc_high=False)
    return sorted((time, value) for time, name, value in bench._schedule(seen) if name == "cnt"), bench


def test_cnt_falls_half_a_period_after_each_rise():
    events, bench = cnt_events([0.0, 12.5e-9], previous_rise_ps=-12_500)
    assert events == [(0, 1), (6_250, 0), (12_500, 1), (18_750, 0)]
    assert bench.last_rise_ps == 10 * harness.REFERENCE_PS + 12_500


def test_cnt_after_release_falls_before_its_first_rise():
    events, _ = cnt_events([8e-9], previous_rise_ps=None)
    assert events == [(4_000, 0), (8_000, 1), (8_000 + harness.REFERENCE_PS // 8, 0)]


def test_cnt_held_high_in_reset():
    events, bench = cnt_events([], previous_rise_ps=0, held=True)
    assert events == [(1, 1)] and bench.last_rise_ps is None


def test_flags_at_the_end_of_the_cycle():
    bench = harness.Bench(None, hand_made())
    bench.controls = SimpleNamespace(div_rstb=True)
    seen = SimpleNamespace(cnt_edges=(), ph_early=False, ph_late=True, vc_low=True, vc_high=False)
    flags = {name: (time, value) for time, name, value in bench._schedule(seen) if name != "ref_clk"}
    assert flags == dict(ph_early=(harness.FLAGS_AT_PS, 0), ph_late=(harness.FLAGS_AT_PS, 1),
                         vc_low=(harness.FLAGS_AT_PS, 1), vc_high=(harness.FLAGS_AT_PS, 0))
