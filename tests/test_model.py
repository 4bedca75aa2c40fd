import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from pllbench.loop import disagreement, overshoot
from pllbench.measure import MeasurementError
from pllbench.model import (charge_curve, filter_values, half_power, netlist_sources, pump_table, settled_start,
                            write_settings)
from pllmodel import response
from pllmodel.loop import Controls, Loop
from pllmodel.parameters import Parameters, ParameterError, accepted_icp_codes, content_hash

CASES = Path(__file__).resolve().parent / "cases"
POINTS = [0.70, 0.74, 0.82, 0.91, 0.95]
ERRORS = [-1e-9, -300e-12, -100e-12, -50e-12, -20e-12, 0.0, 20e-12, 50e-12, 100e-12, 300e-12, 1e-9]


def synthetic(gain=300e6, unit=5e-6, r_ohm=13e3, c1_f=51e-12, c2_f=2e-12, pole_hz=50e6, reference_hz=40e6,
              leakage=0.0, charge=None):
    """Straight band curves 30 MHz apart with one gain, a pump of k units of one current in every band, and a
    charge per cycle of the DC current times the error unless given, measured at code 3."""
    curves = [[300e6 + 30e6 * band + gain * (v - 0.82) for v in POINTS] for band in range(16)]
    codes = {code: [[(code + 1) * unit] * 3 for _ in range(16)] for code in range(8)}
    charge = charge or [4 * unit * error for error in ERRORS]
    return Parameters(
        corner="test", temp=27.0, vdd=1.2, reference_hz=reference_hz, vctrl_points_v=list(POINTS),
        band_curves_hz=curves, controller_pole_hz=pole_hz,
        pump_vctrl_points_v=[0.70, 0.82, 0.95], pump_up_a=copy.deepcopy(codes), pump_down_a=copy.deepcopy(codes),
        charge_errors_s=list(ERRORS), charge_c=list(charge), charge_code=3, charge_band=5, charge_vctrl_v=0.82,
        charge_up_a=4 * unit, charge_down_a=4 * unit,
        pump_leakage_a=leakage, filter_leakage_a=0.0, filter=dict(r_ohm=r_ohm, c1_f=c1_f, c2_f=c2_f),
        detector_window_s=1e-9, reset_delay_s=250e-12, vc_low_v=0.74, vc_low_hysteresis_v=0.004, vc_high_v=0.91,
        vc_high_hysteresis_v=0.004, vmid_v=0.82, preset_ohm=100.0, divider_delay_s=0.5e-9, bias_settling_s=0.0,
        ring_start_s=100e-9, source="unit test")


def through_json(parameters):
    data = parameters.to_dict()
    return Parameters.from_dict(json.loads(json.dumps(data)))


def errors(loop, controls, cycles):
    return np.array([loop.cycle(controls).phase_error_s for _ in range(cycles)])


TRACK = Controls(band=5, ratio=4, icp=3, ring_en=True, pump_en=True, preset=False, div_rstb=True)


# RESPONSE

def continuous_figures(parameters, ratio, icp, band, vctrl):
    zero, ripple, controller = response.time_constants(parameters)
    scale = (parameters.pump_gain_a(band, icp, vctrl) * parameters.gain_hz_per_v(band, vctrl)
             / ((8 + ratio) * (parameters.filter.c1_f + parameters.filter.c2_f)))

    def loop(frequency):
        s = 2j * math.pi * frequency
        return scale * (1 + s * zero) / (s ** 2 * (1 + s * ripple) * (1 + s * controller))

    crossover = optimize.brentq(lambda f: abs(loop(f)) - 1, 1e3, 1e8)
    return crossover, 180 + math.degrees(np.angle(loop(crossover)))


def test_response_matches_continuous_loop_when_sampled_fast():
    # A 4 GHz reference puts the 1 MHz crossover far below the sampling rate, where sampling costs little.
    parameters = through_json(synthetic(reference_hz=4e9))
    found = response.figures(parameters, 4, 3, 5, 0.82)
    crossover, margin = continuous_figures(parameters, 4, 3, 5, 0.82)
    assert found["crossover_hz"] == pytest.approx(crossover, rel=0.01)
    assert found["margin_deg"] == pytest.approx(margin, abs=0.5)
    assert 0.9e6 < crossover < 1.3e6 and 60 < margin < 75


def test_response_scales_with_pump_current():
    parameters = through_json(synthetic(reference_hz=4e9))
    low = response.figures(parameters, 4, 1, 5, 0.82)["crossover_hz"]
    high = response.figures(parameters, 4, 3, 5, 0.82)["crossover_hz"]
    assert 1.7 < high / low < 2.1


def test_response_follows_the_charge_slope_not_the_dc_current():
    # Half the slope near balance halves the loop gain, whatever the charge at large errors.
    slow = [20e-6 * error * (0.5 if abs(error) <= 50e-12 else 1.0) for error in ERRORS]
    slow = [charge + (10e-6 * 50e-12 * (1 if error > 0 else -1) if abs(error) > 50e-12 else 0.0)
            for charge, error in zip(slow, ERRORS)]
    halved = response.figures(through_json(synthetic(reference_hz=4e9, charge=slow)), 4, 3, 5, 0.82)
    assert halved["crossover_hz"] == pytest.approx(response.figures(through_json(synthetic(reference_hz=4e9)), 4, 1, 5,
                                                                    0.82)["crossover_hz"], rel=1e-3)


def test_sampling_costs_margin_at_the_real_reference():
    fast = response.figures(through_json(synthetic(reference_hz=4e9)), 4, 3, 5, 0.82)["margin_deg"]
    real = response.figures(synthetic(), 4, 3, 5, 0.82)["margin_deg"]
    assert real < fast


def test_closed_loop_bandwidth_lies_above_crossover():
    found = response.figures(synthetic(), 4, 3, 5, 0.82)
    assert found["crossover_hz"] < found["bandwidth_hz"] < 2.5 * found["crossover_hz"]


def test_settings_hold_each_target():
    settings = response.settings_in_use(synthetic(), ratios=[0])
    assert [band for _, band, _ in settings] == [0, 1]
    for ratio, band, vctrl in settings:
        assert synthetic().frequency_hz(band, vctrl) == pytest.approx(320e6, rel=1e-6)


def test_settings_take_neighbours_in_control_range():
    # 480 MHz sits inside band 4's window only; band 3 reaches it above VC_HIGH and band 5 below VC_LOW.
    data = synthetic().to_dict()
    data["band_curves_hz"] = [[357e6 + 30e6 * band + 300e6 * (v - 0.82) for v in POINTS] for band in range(16)]
    settings = response.settings_in_use(Parameters.from_dict(data), ratios=[4])
    assert [band for _, band, _ in settings] == [3, 4, 5]
    assert settings[0][2] > 0.91 and settings[2][2] < 0.74


def test_pick_finds_worst_in_either_order():
    rows = [dict(crossover_hz=1.2e6, bandwidth_hz=1.9e6, margin_deg=60.0),
            dict(crossover_hz=1.0e6, bandwidth_hz=2.6e6, margin_deg=55.0),
            dict(crossover_hz=1.4e6, bandwidth_hz=0.9e6, margin_deg=66.0)]
    for order in (rows, rows[::-1]):
        worst = response.pick(order)
        assert worst["bw_min"]["bandwidth_hz"] == 0.9e6
        assert worst["bw_max"]["bandwidth_hz"] == 2.6e6
        assert worst["pm_min"]["margin_deg"] == 55.0


def test_pick_refuses_missing_figures():
    with pytest.raises(response.ResponseError):
        response.pick([])
    with pytest.raises(response.ResponseError):
        response.pick([dict(crossover_hz=math.nan, bandwidth_hz=1e6, margin_deg=60.0)])


def test_response_refuses_bad_offsets():
    with pytest.raises(response.ResponseError):
        response.open_loop(synthetic(), 4, 3, 5, 0.82, [0.0, 1e6])


# CYCLE MODEL

def test_cycle_model_follows_sampled_response():
    """The 1 ns step of the cycle model against the same step through the impulse response of the z model."""
    parameters = synthetic()
    band, vctrl = 6, 0.82
    controls = Controls(band=band, ratio=4, icp=3, ring_en=True, pump_en=True, preset=False, div_rstb=True)
    found = errors(Loop.running(parameters, controls, vctrl, 1e-9), controls, 80)

    zero, ripple, controller = response.time_constants(parameters)
    scale = (parameters.pump_current_a(band, 3, vctrl) * parameters.gain_hz_per_v(band, vctrl)
             / (12 * (parameters.filter.c1_f + parameters.filter.c2_f)))
    period = 1 / parameters.reference_hz

    def impulse(t):
        return scale * (t + zero - ripple - controller + ripple * (ripple - zero) / (ripple - controller)
                        * math.exp(-t / ripple) + controller * (controller - zero) / (controller - ripple)
                        * math.exp(-t / controller))

    expected = []
    for n in range(80):
        expected.append(1e-9 - period * sum(impulse((n - m) * period) * expected[m] for m in range(n)))
    assert np.max(np.abs(found - np.array(expected))) < 10e-12
    assert found[0] == pytest.approx(1e-9, abs=1e-12)
    assert min(found) < -50e-12


def test_cycle_model_locks_from_frequency_error():
    # Band 1 runs at 330 MHz at VMID, 3% above the 320 MHz target.
    parameters = synthetic()
    controls = Controls(band=1, ratio=0, icp=3, ring_en=True, pump_en=True, preset=False, div_rstb=True)
    loop = Loop(parameters, seed=2, vctrl=0.82)
    held = Controls(band=1, ratio=0, icp=3, ring_en=True, pump_en=True, preset=False, div_rstb=False)
    assert loop.cycle(held).frequency_hz == 0
    for _ in range(10):
        loop.cycle(held)
    seen = [loop.cycle(controls) for _ in range(400)]
    assert seen[0].frequency_hz == pytest.approx(330e6, rel=0.01)
    assert seen[-1].frequency_hz == pytest.approx(320e6, rel=1e-5)
    assert seen[-1].vctrl == pytest.approx(0.82 - 10e6 / 300e6, abs=1e-3)
    assert all(abs(item.phase_error_s) < 20e-12 for item in seen[-32:])
    assert not seen[-1].ph_late and not seen[-1].ph_early
    assert any(item.ph_early for item in seen[:100]) and not any(item.ph_late for item in seen[:20])


def test_cnt_edges_per_feedback_cycle():
    parameters = synthetic()
    for ratio, per_cycle in ((0, 2), (3, 2), (4, 3)):
        frequency = (8 + ratio) * parameters.reference_hz
        band = round((frequency - 300e6) / 30e6)
        controls = Controls(band=band, ratio=ratio, icp=3, ring_en=True, pump_en=True, preset=False, div_rstb=True)
        loop = Loop.running(parameters, controls, 0.82 + (frequency - 300e6 - 30e6 * band) / 300e6, 0.0)
        counts = [len(loop.cycle(controls).cnt_edges) for _ in range(40)]
        assert sum(counts[20:]) == 20 * per_cycle


def test_reset_holds_divider_and_detector():
    parameters = synthetic()
    held = Controls(band=5, ratio=4, icp=3, ring_en=True, pump_en=True, preset=False, div_rstb=False)
    loop = Loop(parameters, seed=1, vctrl=0.82)
    for _ in range(10):
        seen = loop.cycle(held)
        assert seen.cnt_edges == () and seen.fb_edges == () and math.isnan(seen.phase_error_s)
    assert seen.vctrl == pytest.approx(0.82, abs=1e-6)

    # 450 MHz against 480 MHz: the first FB edge is the 12th ring edge after the release, so it comes late by
    # 11 to 12 ring cycles less the reference period, plus the divider delay.
    seen = loop.cycle(TRACK)
    assert math.isnan(seen.phase_error_s)
    seen = loop.cycle(TRACK)
    latest = 12 / 450e6 - 25e-9 + 0.5e-9
    assert latest - 1 / 450e6 < seen.phase_error_s <= latest


def test_standby_droops_by_leakage():
    parameters = synthetic(leakage=10e-12)
    standby = Controls(band=5, ratio=4, icp=3, ring_en=False, pump_en=False, preset=False, div_rstb=False)
    loop = Loop(parameters, seed=1, vctrl=0.82)
    for _ in range(4000):
        seen = loop.cycle(standby)
    assert seen.frequency_hz == 0 and seen.cnt_edges == ()
    assert 0.82 - seen.vctrl == pytest.approx(10e-12 * 100e-6 / 53e-12, rel=0.02)


def pump_after(loop, before, cycles):
    """The loop's pump currents on each of the given cycles in track after the cycles before."""
    for controls in before:
        loop.cycle(controls)
    found = []
    for _ in range(cycles):
        loop.cycle(TRACK)
        found.append(loop.pump)
    return found


STANDBY = Controls(band=5, ratio=4, icp=3, ring_en=False, pump_en=False, preset=False, div_rstb=False)
PRESET = Controls(band=5, ratio=4, icp=3, ring_en=True, pump_en=False, preset=True, div_rstb=False)


def test_first_enable_after_standby_takes_the_wake_shares():
    parameters = synthetic()
    parameters.wake_up_share, parameters.wake_down_share = [0.5, 0.8], [0.6, 0.9]
    dc = 4 * 5e-6
    found = pump_after(Loop(parameters, seed=1, vctrl=0.82), [TRACK, STANDBY, STANDBY], 3)
    assert [pair[0] for pair in found] == pytest.approx([0.5 * dc, 0.8 * dc, dc])
    assert [pair[1] for pair in found] == pytest.approx([0.6 * dc, 0.9 * dc, dc])


def test_enable_after_preset_takes_the_dc_current():
    parameters = synthetic()
    parameters.wake_up_share, parameters.wake_down_share = [0.5], [0.6]
    found = pump_after(Loop(parameters, seed=1, vctrl=0.82), [STANDBY, PRESET, PRESET], 1)
    assert found[0] == pytest.approx((4 * 5e-6, 4 * 5e-6))


def test_wake_share_past_the_windows_is_one():
    parameters = through_json(synthetic())
    assert parameters.wake_share(1e-6) == (1.0, 1.0)
    parameters.wake_up_share, parameters.wake_down_share = [1.1], [0.9]
    assert parameters.wake_share(10e-9) == (1.1, 0.9)
    assert parameters.wake_share(30e-9) == (1.0, 1.0)


def test_preset_drives_vmid():
    parameters = synthetic()
    preset = Controls(band=5, ratio=4, icp=3, ring_en=True, pump_en=False, preset=True, div_rstb=False)
    loop = Loop(parameters, seed=1, vctrl=0.0)
    seen = [loop.cycle(preset) for _ in range(200)]
    assert seen[0].vctrl > 0.5
    assert seen[-1].vctrl == pytest.approx(0.82, abs=1e-3)


def test_controls_refuse_out_of_range():
    with pytest.raises(ValueError):
        Controls(band=16, ratio=4, icp=3, ring_en=True, pump_en=True, preset=False, div_rstb=True)
    with pytest.raises(ValueError):
        Controls(band=5, ratio=4, icp=-1, ring_en=True, pump_en=True, preset=False, div_rstb=True)
    with pytest.raises(ValueError):
        Controls(band=5, ratio=4, icp=3, ring_en=2, pump_en=True, preset=False, div_rstb=True)


def net_charge(loop):
    """Charge held by the filter's two capacitors."""
    vctrl, node, _ = loop.network.to_state(loop.modes)
    return loop.parameters.filter.c2_f * vctrl + loop.parameters.filter.c1_f * node


@pytest.mark.parametrize("first_error", [150e-12, -300e-12, 30e-12, 2e-9])
def test_cycle_charge_follows_the_characteristic(first_error):
    # A slope of 0.8 of the DC current near balance, 2 fC at zero error, and the up side twice the down side.
    charge = [2e-15 + 20e-6 * error * (0.8 if abs(error) <= 50e-12 else 1.0) for error in ERRORS]
    charge = [value - (0.2 * 20e-6 * 50e-12 * (1 if error > 0 else -1) if abs(error) > 50e-12 else 0.0)
              for value, error in zip(charge, ERRORS)]
    parameters = synthetic(charge=charge)
    parameters.pump_up_a[3] = [[40e-6] * 3 for _ in range(16)]
    loop = Loop.running(parameters, TRACK, 0.82, first_error)
    before = net_charge(loop)
    seen = loop.cycle(TRACK)
    assert seen.phase_error_s == pytest.approx(first_error, abs=5e-12)
    expected = parameters.charge(seen.phase_error_s, 40e-6, 20e-6)
    assert net_charge(loop) - before == pytest.approx(expected, rel=1e-6)
    assert abs(expected) > 1e-15


# PARAMETERS

def test_charge_scaled_to_the_setting():
    # Measured at 20 uA both ways: 0.8 of it near balance and 3 fC at zero error.
    charge = [3e-15 + 16e-6 * error for error in ERRORS]
    parameters = synthetic(charge=charge)
    assert parameters.charge(0.0, 20e-6, 20e-6) == pytest.approx(3e-15)
    assert parameters.charge(0.0, 40e-6, 20e-6) == pytest.approx(4.5e-15)
    assert parameters.charge(100e-12, 40e-6, 20e-6) == pytest.approx(4.5e-15 + 2 * 16e-6 * 100e-12)
    assert parameters.charge(-100e-12, 40e-6, 20e-6) == pytest.approx(4.5e-15 - 16e-6 * 100e-12)
    # beyond the last measured error the charge grows by the DC current
    assert parameters.charge(2e-9, 40e-6, 20e-6) == pytest.approx(4.5e-15 + 2 * 16e-6 * 1e-9 + 40e-6 * 1e-9)
    assert parameters.charge(-3e-9, 40e-6, 20e-6) == pytest.approx(4.5e-15 - 16e-6 * 1e-9 - 20e-6 * 2e-9)


def test_pump_gain_from_the_slope_near_balance():
    # 0.9 of the DC current on the late side and 0.7 on the early side within 50 ps, the DC current beyond.
    charge = [20e-6 * error * (0.9 if error > 0 else 0.7) if abs(error) <= 50e-12 else
              20e-6 * (error - 50e-12 * (0.1 if error > 0 else -0.3)) for error in ERRORS]
    parameters = synthetic(charge=charge)
    assert parameters.charge_slope_share == pytest.approx((0.9, 0.7))
    assert parameters.pump_gain_a(5, 3, 0.82) == pytest.approx(0.8 * 20e-6)
    parameters.pump_up_a[3] = [[40e-6] * 3 for _ in range(16)]
    assert parameters.pump_gain_a(5, 3, 0.82) == pytest.approx((0.9 * 40e-6 + 0.7 * 20e-6) / 2)


def test_pump_current_by_band_and_control():
    data = synthetic().to_dict()
    data["pump_up_a"]["3"][7] = [10e-6, 20e-6, 30e-6]
    parameters = Parameters.from_dict(data)
    assert parameters.up_current_a(7, 3, 0.76) == pytest.approx(15e-6)
    assert parameters.up_current_a(7, 3, 1.2) == pytest.approx(30e-6)
    assert parameters.up_current_a(6, 3, 0.76) == pytest.approx(20e-6)
    assert parameters.pump_current_a(7, 3, 0.76) == pytest.approx(17.5e-6)


def test_parameters_round_trip(tmp_path):
    parameters = synthetic()
    parameters.save(tmp_path / "p.json")
    loaded = Parameters.load(tmp_path / "p.json")
    assert loaded.to_dict() == parameters.to_dict()
    assert loaded.frequency_hz(2, 0.82) == pytest.approx(360e6)
    assert loaded.gain_hz_per_v(2, 0.80) == pytest.approx(300e6)
    assert loaded.pump_current_a(2, 3) == pytest.approx(20e-6)


def test_committed_case_loads():
    parameters = Parameters.load(CASES / "model_tt.json")
    assert parameters.corner == "tt" and parameters.source


@pytest.mark.parametrize("change", [
    lambda data: data.pop("reset_delay_s"),
    lambda data: data.update(vmid_v="0.82"),
    lambda data: data.update(reference_hz=float("nan")),
    lambda data: data["band_curves_hz"].pop(),
    lambda data: data["band_curves_hz"][3].reverse(),
    lambda data: data["pump_up_a"].pop("3"),
    lambda data: data["pump_up_a"]["3"].pop(),
    lambda data: data["pump_down_a"]["2"][4].append(1e-6),
    lambda data: data.pop("charge_c"),
    lambda data: data["charge_c"].pop(),
    lambda data: data.update(charge_c=[-value for value in data["charge_c"]]),
    lambda data: data["charge_errors_s"].remove(0.0) or data["charge_c"].pop(5),
    lambda data: data.update(charge_up_a=0.0),
    lambda data: data.update(charge_band=16),
    lambda data: data["filter"].pop("c2_f"),
    lambda data: data.update(extra=1),
    lambda data: data.update(source=""),
    lambda data: data.update(netlist_sha256=["analog/bias.spice"]),
    lambda data: data.update(netlist_sha256={"analog/bias.spice": "9f86d081884c7d659a2feaa0c55ad015"}),
    lambda data: data.update(netlist_sha256={"": "0" * 64}),
    lambda data: data.pop("wake_up_share"),
    lambda data: data.update(wake_up_share=[1.0], wake_down_share=[]),
    lambda data: data.update(wake_up_share=[0.0], wake_down_share=[1.0]),
    lambda data: data.update(wake_window_s=0.0),
])
def test_parameters_refuse_missing_or_garbled(tmp_path, change):
    data = synthetic().to_dict()
    change(data)
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError):
        Parameters.load(path)


# NETLIST HASHES

def test_hashes_name_each_changed_or_missing_file(tmp_path):
    (tmp_path / "analog").mkdir()
    for name in ("bias", "pfd", "loop_filter"):
        (tmp_path / "analog" / f"{name}.spice").write_text(f".subckt {name} VDD VSS\n.ends\n")
    parameters = synthetic()
    parameters.netlist_sha256 = {f"analog/{name}.spice": content_hash(tmp_path / "analog" / f"{name}.spice")
                                 for name in ("bias", "pfd", "loop_filter")}
    assert parameters.changed_netlists(tmp_path) == []

    (tmp_path / "analog" / "pfd.spice").write_text(".subckt pfd VDD VSS\nR1 VDD VSS 1k\n.ends\n")
    assert parameters.changed_netlists(tmp_path) == ["analog/pfd.spice"]
    (tmp_path / "analog" / "bias.spice").unlink()
    assert parameters.changed_netlists(tmp_path) == ["analog/bias.spice", "analog/pfd.spice"]


def test_hash_of_known_content(tmp_path):
    (tmp_path / "test.txt").write_text("test")
    assert content_hash(tmp_path / "test.txt") == "9f86d081884c7d659a2feaa0c55ad015a3bf4f1b2b0b822cd15d6c15b0f00a08"


def test_hashes_round_trip(tmp_path):
    parameters = synthetic()
    parameters.netlist_sha256 = {"analog/bias.spice": "0" * 64}
    parameters.save(tmp_path / "p.json")
    assert Parameters.load(tmp_path / "p.json").netlist_sha256 == {"analog/bias.spice": "0" * 64}


def test_netlist_sources_of_the_extracted_core():
    schematic = netlist_sources(extracted=False)
    assert schematic == sorted(f"analog/{cell}.spice" for cell in ("bias", "vco_core", "vco_buffer", "div23",
                                                                    "divider", "pfd", "charge_pump", "loop_filter"))
    assert netlist_sources(extracted=True) == sorted(schematic + ["layout/vco_core.py", "layout/combine_fingers.py"])


def test_parameters_refuse_unreadable_file(tmp_path):
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text(json.dumps(synthetic().to_dict())[:200])
    with pytest.raises(ParameterError):
        Parameters.load(tmp_path / "cut.json")


def test_unmeasured_pump_code_fails():
    data = synthetic().to_dict()
    for name in ("pump_up_a", "pump_down_a"):
        data[name] = {"3": data[name]["3"]}
    parameters = Parameters.from_dict(data)
    assert parameters.pump_current_a(5, 3) == pytest.approx(20e-6)
    with pytest.raises(ParameterError):
        parameters.pump_current_a(5, 4)


def test_accepted_codes(tmp_path):
    path = tmp_path / "pkg.sv"
    path.write_text("package p;\n  localparam logic [7:0] ICP_ACCEPTED = 8'b00011100;\nendpackage\n")
    assert accepted_icp_codes(path) == [2, 3, 4]
    path.write_text("package p;\n  localparam logic [7:0] ICP_ACCEPTED = 8'b10000001;\nendpackage\n")
    assert accepted_icp_codes(path) == [0, 7]
    for text in ("package p;\nendpackage\n", "localparam logic [7:0] ICP_ACCEPTED = 8'b00000000;\n",
                 "localparam logic [7:0] ICP_ACCEPTED = 8'b0001;\n"):
        path.write_text(text)
        with pytest.raises(ParameterError):
            accepted_icp_codes(path)
    with pytest.raises(ParameterError):
        accepted_icp_codes(tmp_path / "none.sv")


# BENCH MEASUREMENTS

def test_filter_values_from_admittance():
    frequencies = np.logspace(3, 9, 7)
    omega = 2 * np.pi * frequencies
    admittance = 1j * omega * 2e-12 + 1 / (13e3 + 1 / (1j * omega * 51e-12))
    found = filter_values(frequencies, admittance)
    assert found.r_ohm == pytest.approx(13e3, rel=1e-3)
    assert found.c1_f == pytest.approx(51e-12, rel=1e-3)
    assert found.c2_f == pytest.approx(2e-12, rel=1e-3)


def test_filter_values_refuse_other_networks():
    frequencies = np.logspace(3, 9, 7)
    with pytest.raises(MeasurementError):
        filter_values(frequencies, 1 / (13e3 + 0j) * np.ones(7))
    with pytest.raises(MeasurementError):
        filter_values(frequencies, np.full(7, np.nan + 0j))


def test_half_power_of_one_pole():
    frequencies = np.logspace(4, 10, 121)
    for pole in (50e6, 100e6):
        magnitude = 0.1 / np.abs(1 + 1j * frequencies / pole)
        assert half_power(frequencies, magnitude) == pytest.approx(pole, rel=0.01)


def test_half_power_refuses_flat_or_garbled():
    frequencies = np.logspace(4, 10, 121)
    with pytest.raises(MeasurementError):
        half_power(frequencies, np.ones(121))
    with pytest.raises(MeasurementError):
        half_power(frequencies, np.full(121, np.nan))
    with pytest.raises(MeasurementError):
        half_power(frequencies[:2], np.ones(2))


def test_overshoot_both_signs():
    n = np.arange(120)
    response = 1e-9 * np.exp(-n / 10) * (1 - n / 12)
    peak = overshoot(response - 5e-12, 20)
    expected = np.max(np.abs(response[13:] - np.mean(response[-20:])))
    assert peak == pytest.approx(expected, rel=0.01)
    assert 50e-12 < peak < 400e-12
    assert overshoot(-response, 20) == pytest.approx(overshoot(response, 20), rel=1e-9)


def test_overshoot_refuses_no_crossing_or_short():
    n = np.arange(120)
    with pytest.raises(MeasurementError):
        overshoot(1e-9 * np.exp(-n / 10), 20)
    with pytest.raises(MeasurementError):
        overshoot(np.ones(10), 20)
    with pytest.raises(MeasurementError):
        overshoot(np.full(120, np.nan), 20)


def test_disagreement_both_orders():
    assert disagreement(120.0, 100.0) == pytest.approx(20.0)
    assert disagreement(100.0, 120.0) == pytest.approx(100 * 20 / 120)
    with pytest.raises(MeasurementError):
        disagreement(1.0, 0.0)
    with pytest.raises(MeasurementError):
        disagreement(float("nan"), 1.0)


def test_ring_start_from_edges():
    periods = np.concatenate([np.linspace(3e-9, 2.1e-9, 10), np.full(60, 2.08e-9)])
    edges = 5e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    start = settled_start(edges)
    assert edges[8] < start <= edges[11]
    slow = 5e-9 + np.concatenate([[0.0], np.cumsum(np.concatenate([np.linspace(3e-9, 2.1e-9, 30), np.full(60, 2.08e-9)]))])
    assert settled_start(slow) > start


def test_ring_start_refuses_unsettled_or_short():
    with pytest.raises(MeasurementError):
        settled_start(np.cumsum(np.linspace(3e-9, 1e-9, 80)))
    with pytest.raises(MeasurementError):
        settled_start(np.arange(10) * 2e-9)


def test_charge_curve_sorted_by_error():
    found = charge_curve([0.0, 20e-12, -20e-12, 1e-9, -1e-9], [1e-16, 5e-16, -3e-16, 2e-14, -2e-14])
    assert found["charge_errors_s"] == [-1e-9, -20e-12, 0.0, 20e-12, 1e-9]
    assert found["charge_c"] == [-2e-14, -3e-16, 1e-16, 5e-16, 2e-14]
    with pytest.raises(ParameterError):
        charge_curve([0.0, 20e-12], [1e-16])


def test_pump_table_from_the_pump_bench():
    table = pump_table({"3": [[1e-6, 2e-6]] * 16})
    assert list(table) == [3] and table[3][15] == [1e-6, 2e-6]
    for garbled in ({"three": [[1e-6]]}, {"3": 5e-6}, [1e-6]):
        with pytest.raises(ParameterError):
            pump_table(garbled)


def test_settings_table(tmp_path):
    parameters = synthetic()
    worst = response.worst(parameters, [3], ratios=[0])
    path = write_settings(tmp_path / "settings.csv", parameters, worst["rows"])
    lines = path.read_text().splitlines()
    assert lines[0] == "corner,n,icp,band,vctrl_v,crossover_mhz,bandwidth_mhz,margin_deg,pump_gain_ua,vco_gain_mhz_per_v"
    assert len(lines) == 1 + len(worst["rows"]) == 3
    fields = lines[1].split(",")
    assert fields[:4] == ["test", "8", "3", "0"] and float(fields[8]) == pytest.approx(20.0)
    assert float(fields[5]) == pytest.approx(worst["rows"][0]["crossover_hz"] / 1e6, rel=1e-3)
