import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllbench import noise as bench
from pllbench.measure import MeasurementError, crossings
from pllmodel import noise
from pllmodel.parameters import Filter, Parameters

FREQUENCY = 480e6
PERIOD = 1 / FREQUENCY
KICKS = [40e-9 + k * 3.02 * PERIOD for k in range(6)]
# phase changes in rad, both signs and unequal sizes
JUMPS = [0.004, -0.007, 0.0, 0.011, -0.002, 0.006]


def kicked_ring(jumps=JUMPS, drift=0.03, tail=0.0, points_per_cycle=200, seed=1):
    """A differential output whose phase steps by each jump at each kick, on a frequency that still settles.

    A tail makes part of each jump arrive late, with a time constant of two cycles, and the crossings carry
    10 fs rms of noise, as a simulation leaves them.
    """
    stop = KICKS[-1] + 4 * PERIOD
    time = np.arange(0, stop, PERIOD / points_per_cycle)
    phase = 2 * np.pi * FREQUENCY * time + drift * np.sin(time / stop * 5)
    for kick, jump in zip(KICKS, jumps):
        since = time - kick - bench.KICK_EDGE
        phase += jump * (since >= 0) * (1 - tail * np.exp(-np.maximum(since, 0) / (2 * PERIOD)))
    wave = 0.2 * np.sin(phase)
    generator = np.random.default_rng(seed)
    rising, falling = crossings(time, wave, 0.0, "rise"), crossings(time, wave, 0.0, "fall")
    return rising + generator.normal(0, 10e-15, rising.size), falling + generator.normal(0, 10e-15, falling.size)


QUIET = kicked_ring(jumps=[0.0] * len(KICKS), seed=2)


def parameters(gain=300e6, current=20e-6, corner="tt"):
    points = [0.70, 0.74, 0.82, 0.91, 0.95]
    curves = [[440e6 + gain * (v - 0.7) + 30e6 * (band - 5) + 1e3 * i for i, v in enumerate(points)] for band in range(16)]
    curves = [[max(value, 1e6 + 1e3 * i) for i, value in enumerate(curve)] for curve in curves]
    pump = {code: [[current * (code + 1) / 4] * len(points) for _ in range(16)] for code in range(8)}
    errors = [-1e-9, -300e-12, -50e-12, -20e-12, 0.0, 20e-12, 50e-12, 300e-12, 1e-9]
    return Parameters(
        corner=corner, temp=27.0, vdd=1.2, reference_hz=40e6, vctrl_points_v=points, band_curves_hz=curves,
        controller_pole_hz=50e6, pump_vctrl_points_v=points, pump_up_a=pump,
        pump_down_a={code: [list(values) for values in table] for code, table in pump.items()},
        charge_errors_s=errors, charge_c=[current * error for error in errors], charge_code=3, charge_band=5,
        charge_vctrl_v=0.82, charge_up_a=current, charge_down_a=current, pump_leakage_a=1e-12, filter_leakage_a=1e-12, filter=Filter(13e3, 51e-12, 2e-12),
        detector_window_s=1e-9, reset_delay_s=250e-12, vc_low_v=0.74, vc_low_hysteresis_v=0.004, vc_high_v=0.91,
        vc_high_hysteresis_v=0.004, vmid_v=0.82, preset_ohm=1e3, divider_delay_s=300e-12, bias_settling_s=1e-6,
        ring_start_s=30e-9, source="test stand-in")


def device(name="pair", count=8, isf=None, white=1e-22, flicker=0.0, phases=16):
    isf = np.full(phases, 1e12) if isf is None else isf
    return noise.Device(name, count, isf, np.full(phases, white), np.full(phases, flicker))


def sources(devices=None, pump=1e-11, bias=1e-7, frequency=480e6):
    frequencies = np.geomspace(1e3, 4e7, 20)
    return noise.Sources(frequency_hz=frequency, band=5, icp=3, pump_current_a=20e-6,
                         devices=devices or [device()], static_hz=frequencies,
                         pump_a=np.full(20, pump), bias_v=np.full(20, bias))


# ISF EXTRACTION

def test_phase_steps_of_both_signs():
    rising, falling = kicked_ring()
    steps, period, residual = bench.phase_steps((rising, falling), QUIET, KICKS, 1.0, 20e-9)
    expected = -np.array(JUMPS) / (2 * np.pi * FREQUENCY)
    assert np.allclose(steps, expected, atol=20e-15)
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert residual < 20e-15


def test_late_part_of_a_step_is_counted():
    rising, falling = kicked_ring(tail=0.4)
    steps, _, residual = bench.phase_steps((rising, falling), QUIET, KICKS, 1.0, 20e-9)
    expected = -np.array(JUMPS) / (2 * np.pi * FREQUENCY)
    assert np.allclose(steps, expected, atol=100e-15)
    assert residual < 20e-15


def test_sensitivity_sign_and_size():
    rising, falling = kicked_ring()
    steps, period, _ = bench.phase_steps((rising, falling), QUIET, KICKS, 1.0, 20e-9)
    charges = 1e-15 * np.array([1, -1, 1, -1, 1, -1])
    values = bench.sensitivity(steps, period, charges)
    assert np.allclose(values, np.array(JUMPS) / charges, atol=2e11)


def test_kick_phases():
    rising, _ = kicked_ring(jumps=[0.0] * len(KICKS), drift=0.0)
    phases = bench.kick_phases(rising, KICKS, PERIOD)
    middle = bench.KICK_EDGE + bench.KICK_FLAT / 2
    expected = [((kick + middle - rising[rising < kick][-1]) / PERIOD) % 1 for kick in KICKS]
    assert np.allclose(phases, expected)
    assert np.allclose(np.diff(phases), 0.02, atol=1e-3)


def test_on_grid_is_periodic():
    phases = np.array([0.05, 0.3, 0.55, 0.8, 0.95])
    grid, values = bench.on_grid(phases, np.cos(2 * np.pi * phases), 8)
    assert grid[0] == 0
    assert values[0] == pytest.approx(np.interp(0.0, [-0.05, 0.05], np.cos(2 * np.pi * np.array([0.95, 0.05]))))
    assert values[2] == pytest.approx(np.interp(0.25, [0.05, 0.3], np.cos(2 * np.pi * np.array([0.05, 0.3]))))


def test_truncated_kicked_run_fails():
    rising, falling = kicked_ring()
    with pytest.raises(MeasurementError, match="same crossings"):
        bench.phase_steps((rising[:-20], falling[:-20]), QUIET, KICKS, 1.0, 20e-9)


def test_missing_cycle_fails():
    rising, falling = kicked_ring()
    with pytest.raises(MeasurementError, match="alternate"):
        bench.phase_steps((np.delete(rising, 30), falling), QUIET, KICKS, 1.0, 20e-9)


def test_kick_outside_run_fails():
    rising, falling = kicked_ring()
    with pytest.raises(MeasurementError):
        bench.phase_steps((rising, falling), QUIET, KICKS + [rising[-1] + 1e-9], 1.0, 20e-9)
    with pytest.raises(MeasurementError):
        bench.phase_steps((rising, falling), QUIET, [], 1.0, 20e-9)


def test_kicks_too_close_fail():
    rising, falling = kicked_ring()
    with pytest.raises(MeasurementError, match="no clean crossing"):
        bench.phase_steps((rising, falling), QUIET, KICKS, 3.5, 20e-9)


def test_kick_times_spread_the_phases():
    kicks, stop = bench.kick_times(PERIOD)
    assert sorted(kicks) == sorted(bench.DEVICES)
    for device_kicks in kicks.values():
        starts = np.array([start for start, _ in device_kicks])
        signs = [sign for _, sign in device_kicks]
        assert len(starts) == bench.PHASES
        assert all(sign == -following for sign, following in zip(signs, signs[1:]))
        assert abs(sum(signs)) == 0
        phases = np.sort(((starts - bench.FIRST_KICK) / PERIOD) % 1)
        assert np.allclose(np.diff(phases), 1 / bench.PHASES, atol=1e-9)
    assert stop > max(start for device_kicks in kicks.values() for start, _ in device_kicks) + PERIOD


def test_constant_sensitivity_survives_the_fit():
    """Alternating kicks of one sensitivity give steps of alternating sign, which the period term cannot absorb."""
    jumps = [0.005, -0.005, 0.005, -0.005, 0.005, -0.005]
    rising, falling = kicked_ring(jumps=jumps)
    steps, period, _ = bench.phase_steps((rising, falling), QUIET, KICKS, 1.0, 20e-9)
    values = bench.sensitivity(steps, period, 1e-15 * np.array([1, -1, 1, -1, 1, -1]))
    assert np.allclose(values, 5e12, rtol=0.01)


# DEVICE NOISE

def probe_voltages():
    return {node: np.full(bench.NOISE_PHASES, 0.6) for node in bench.PROBES}


def test_device_deck_holds_every_copy():
    deck, outputs = bench.device_deck(probe_voltages())
    assert len(outputs) == len(bench.DEVICES) * bench.NOISE_PHASES
    assert deck.count("noise v(out_") == len(outputs)
    last = len(outputs) - 1
    assert f"noise{2 * last + 1}.onoise_spectrum" in deck
    model, sizes = bench.device_line("Xload4a")
    assert model == "sg13_lv_pmos" and "l=" in sizes
    assert f"Xload0 d_load0 g_load0 s_load0 b_load0 {model} {sizes}" in deck


def test_device_deck_needs_every_probe():
    voltages = probe_voltages()
    del voltages["xcore.vload"]
    with pytest.raises(MeasurementError, match="vload"):
        bench.device_deck(voltages)
    voltages = probe_voltages()
    voltages["OUTN"] = voltages["OUTN"][:5]
    with pytest.raises(MeasurementError, match="OUTN"):
        bench.device_deck(voltages)


def test_white_and_flicker():
    frequencies = np.geomspace(1e3, 1e9, 7)
    white, flicker = noise.white_and_flicker(frequencies, 4e-24 + 3e-18 / frequencies, 1e3, 1e9)
    assert white == pytest.approx(4e-24, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


# PHASE NOISE

def test_ring_white_noise():
    item = device(count=8, isf=np.full(16, 2e12), white=5e-23)
    found = noise.ring_phase_noise([item], [1e6])[0]
    assert found == pytest.approx(8 * 4e24 * 5e-23 / (2 * np.pi * 1e6) ** 2)


def test_ring_flicker_takes_the_mean():
    phases = np.arange(16) / 16
    balanced = device(isf=1e12 * np.cos(2 * np.pi * phases), white=0.0, flicker=1e-16)
    offset = device(isf=1e12 * (0.5 + np.cos(2 * np.pi * phases)), white=0.0, flicker=1e-16)
    assert noise.ring_phase_noise([balanced], [1e6])[0] == pytest.approx(0.0, abs=1e-30)
    expected = 8 * (0.5e12 * 1e-8) ** 2 / 1e6 / (2 * np.pi * 1e6) ** 2
    assert noise.ring_phase_noise([offset], [1e6])[0] == pytest.approx(expected)


def test_flat_spectrum_integrates():
    # -100 dBc/Hz from 1 to 10 MHz at 480 MHz: sqrt(2 * 1e-10 * 9e6) / (2 pi 480 MHz) = 14.07 ps
    frequencies = np.geomspace(1e6, 1e7, 101)
    found = noise.integrated_jitter_s(frequencies, np.full(101, 2e-10), 480e6, 1e6, 1e7)
    assert found == pytest.approx(14.07e-12, rel=1e-3)


def test_integration_band_is_checked():
    frequencies = np.geomspace(1e5, 2e7, 50)
    with pytest.raises(noise.NoiseError, match="spans"):
        noise.integrated_jitter_s(frequencies, np.full(50, 1e-10), 480e6)


def test_garbled_spectrum_fails():
    frequencies = noise.offsets()
    spectrum = np.full(frequencies.size, 1e-10)
    spectrum[5] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter_s(frequencies, spectrum, 480e6)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter_s(frequencies, -np.abs(spectrum), 480e6)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter_s(frequencies[::-1], np.full(frequencies.size, 1e-10), 480e6)


def test_shares_add_up():
    found = noise.shares(dict(oscillator=3.0, pump=1.0, filter=2.0, bias=1.0))
    assert sum(found.values()) == pytest.approx(100)
    assert found["oscillator"] == pytest.approx(100 * 9 / 15)
    assert found["filter"] == pytest.approx(100 * 4 / 15)
    with pytest.raises(noise.NoiseError):
        noise.shares(dict(oscillator=0.0, pump=0.0))
    with pytest.raises(noise.NoiseError):
        noise.shares(dict(oscillator=float("nan"), pump=1.0))


# LOOP SHAPING

def test_pump_noise_through_the_loop():
    """Well inside the loop a pump noise current i reads as phase i 2 pi N / I_cp at the output."""
    model = parameters()
    found = sources(pump=1e-11, bias=0.0, devices=[device(white=0.0)])
    frequencies, _, by_source = noise.spectra(model, found, 4, 3, 5, 0.82, [1e3, 2e3])
    duty = model.reset_delay_s * model.reference_hz
    white, flicker = noise.white_and_flicker(found.static_hz, found.pump_a ** 2, noise.LOWEST_HZ, noise.HIGHEST_HZ)
    power = duty * white + duty ** 2 * flicker / frequencies
    expected = power * (2 * np.pi * 12 / model.pump_current_a(5, 3, 0.82)) ** 2
    assert np.allclose(by_source["pump"], expected, rtol=0.02)


def test_ring_noise_is_suppressed_in_band_and_passed_outside():
    model = parameters()
    found = sources(pump=0.0, bias=0.0)
    frequencies, output_hz, by_source = noise.spectra(model, found, 4, 3, 5, 0.82, [1e4, 1.5e7])
    free = noise.ring_phase_noise(found.devices, frequencies, output_hz / found.frequency_hz, (output_hz / found.frequency_hz) ** 2)
    assert by_source["oscillator"][0] < 1e-3 * free[0]
    assert by_source["oscillator"][1] == pytest.approx(free[1], rel=0.3)


def test_worst_setting_in_either_order():
    model = parameters()
    found = sources()
    quiet, noisy = (4, 3, 5, 0.82), (0, 2, 1, 0.74)
    first = noise.worst(model, found, [quiet, noisy])
    second = noise.worst(model, found, [noisy, quiet])
    assert first["setting"] == second["setting"]
    assert first["jitter_s"] == second["jitter_s"]
    other = quiet if first["setting"] == noisy else noisy
    assert noise.estimate(model, found, *other)["jitter_s"] < first["jitter_s"]
    assert sum(first["shares"].values()) == pytest.approx(100)


def test_estimate_grows_with_bias_noise():
    model = parameters()
    low = noise.estimate(model, sources(bias=1e-8), 4, 3, 5, 0.82)
    high = noise.estimate(model, sources(bias=2e-8), 4, 3, 5, 0.82)
    assert high["jitters_s"]["bias"] == pytest.approx(2 * low["jitters_s"]["bias"], rel=1e-6)


# INPUTS

def test_sources_round_trip(tmp_path):
    path = tmp_path / "sources.json"
    sources().save(path)
    loaded = noise.Sources.load(path)
    assert loaded.frequency_hz == 480e6
    assert np.allclose(loaded.devices[0].isf, 1e12)


def test_missing_or_garbled_sources_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="no such file"):
        noise.Sources.load(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"frequency_hz": 4.8e8, "band": ')
    with pytest.raises(noise.NoiseError):
        noise.Sources.load(path)
    path.write_text('{"frequency_hz": 4.8e8}')
    with pytest.raises(noise.NoiseError):
        noise.Sources.load(path)


def test_bad_devices_fail():
    with pytest.raises(noise.NoiseError):
        noise.Device("pair", 8, [1.0] * 16, [1.0] * 15, [0.0] * 16)
    with pytest.raises(noise.NoiseError):
        noise.Device("pair", 8, [1.0] * 16, [-1.0] * 16, [0.0] * 16)
    with pytest.raises(noise.NoiseError):
        noise.Device("pair", 0, [1.0] * 16, [1.0] * 16, [0.0] * 16)
    with pytest.raises(noise.NoiseError, match="span"):
        noise.Sources(frequency_hz=480e6, band=5, icp=3, pump_current_a=20e-6, devices=[device()],
                      static_hz=np.geomspace(1e5, 1e7, 5), pump_a=[1e-11] * 5, bias_v=[1e-7] * 5)


def test_garbled_noise_table_fails(tmp_path):
    (tmp_path / "noise_pair0.txt").write_text(" 1.0e+03  2.0e-11 \n 1.0e+04  1.")
    with pytest.raises(MeasurementError):
        bench.measure.read_table(tmp_path / "noise_pair0.txt", 2)


# SETTINGS

def test_simulated_setting_is_nearest_480_mhz_in_either_order():
    model = parameters()
    near, far = (4, 3, 6, 0.80), (0, 3, 1, 0.80)
    assert model.frequency_hz(6, 0.80) == pytest.approx(500e6, rel=0.01)
    assert bench.simulated_setting(model, [near, far]) == near
    assert bench.simulated_setting(model, [far, near]) == near
    with pytest.raises(MeasurementError):
        bench.simulated_setting(model, [])


def test_settings_cover_every_ratio_and_code():
    model = parameters()
    found = bench.settings_for(model, [2, 3])
    assert {ratio for ratio, _, _, _ in found} == set(range(5))
    assert {icp for _, icp, _, _ in found} == {2, 3}
    for ratio, _, band, vctrl in found:
        assert model.frequency_hz(band, vctrl) == pytest.approx((8 + ratio) * 40e6, rel=1e-6)


def test_bias_noise_scales_with_frequency():
    """White bias noise scales with the ring's frequency and flicker with its square."""
    model = parameters()
    setting = (4, 3, 5, 0.82)
    output_hz = model.frequency_hz(5, 0.82)
    frequencies = np.geomspace(1e3, 4e7, 20)
    for shape, expected in ((np.ones(20), 0.5), (np.sqrt(1e3 / frequencies), 0.25)):
        spectra = []
        for simulated in (output_hz, 2 * output_hz):
            found = noise.Sources(frequency_hz=simulated, band=5, icp=3, pump_current_a=20e-6, devices=[device()],
                                  static_hz=frequencies, pump_a=np.zeros(20), bias_v=1e-7 * shape)
            spectra.append(noise.spectra(model, found, *setting, [1e5, 1e6])[2]["bias"])
        assert np.allclose(spectra[1] / spectra[0], expected, rtol=0.01)
