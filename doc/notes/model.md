# Loop model

## Design

The model is pure Python in `pllmodel/`. It has three parts.

- `parameters.py` holds what the block benches measured at one corner, with a load and save in JSON that refuses a missing, unknown or garbled value.
- `loop.py` advances the loop one reference cycle a call. The logic bench runs it under cocotb and the loop bench runs it beside the transistor loop.
- `response.py` gives the exact sampled open-loop gain and from it the crossover, the closed-loop -3 dB frequency and the phase margin.

The model bench, `python3 -m pllbench.model`, measures the parameters at its own corner and prints the loop rows. With `--parameters-only OUT.json` it writes the parameter set and stops, which is how the committed sets under `tests/cases/` are made.

### Cycle model

The filter and the current controller form a linear network with three states: VCTRL on C2, the C1 node behind R_f, and the control voltage that the ring sees through the controller's pole.

```
C2 dVCTRL/dt = i - (VCTRL - V1) / R_f  [ - (VCTRL - VMID) / R_preset in preset ]
C1 dV1/dt    = (VCTRL - V1) / R_f
dVr/dt       = 2 pi f_c (VCTRL - Vr)
i            = I_up [UP on] - I_down [DN on] - I_leak
```

The pump current is piecewise constant within a cycle. It changes only at the reference edge, at a feedback edge and at the end of the detector's reset. We solve the network over each such segment in closed form from its eigenvalues, so a segment costs a few exponentials and the answer does not depend on a time step.

The ring runs at F_band(Vr), linear between the measured control points and held flat from 0.15 V beyond them, where the V-to-I turns off. Within a segment we linearise F about the segment's start and integrate the phase exactly. The divider counts rising ring edges. FB rises every N edges, and CNT rises every four edges with the swallowed cycles added to the last CNT cycle, so N = 8 to 11 gives two CNT edges per FB cycle and N = 12 gives three. Both reach the logic one divider delay later. An FB crossing is found by a secant guess and up to three Newton steps on the phase; a CNT edge only has to be counted and takes the secant guess.

The detector is the tristate state machine. The first of REF and FB sets UP or DN, the second starts the reset, and both stay on for the reset delay. At the reset the flags latch PH_LATE when FB came later than the window and PH_EARLY when it came earlier. VC_LOW and VC_HIGH compare VCTRL at the end of the cycle with their trip points and hysteresis.

The inputs act as follows.

| Input | Model |
|---|---|
| RING_EN = 0 | no ring edges. After it rises the ring runs once the measured start time has passed |
| DIV_RSTB = 0 | divider and detector held, no edges, no pulses, both flags low. On release the detector misses that reference edge and the first FB edge is the Nth ring edge after it |
| PUMP_EN = 0 | no pump current, the leakage remains |
| PRESET = 1 | the buffer drives VCTRL toward VMID through its measured output resistance, and C1 follows through R_f |
| RATIO | the divider takes a new ratio at its FB edge |

A call to `Loop.cycle` takes 50 to 100 us on this machine.

### Sampled response

Each cycle the pump puts a charge I e into the filter, e being the phase error in seconds, in a pulse much shorter than the cycle. The feedback edge then moves by T times the sampled impulse response of

```
H(s) = I K (1 + s tau_z) / (N C s^2 (1 + s tau_p) (1 + s tau_c))
```

with C = C1 + C2, tau_z = R_f C1, tau_p = R_f C1 C2 / C, tau_c = 1 / (2 pi f_c), K the band's gain at the operating point and I the mean of up and down current there. The open-loop gain is therefore

```
L(z) = T sum over n of h(nT) z^-n
```

which we sum in closed form from the partial fractions of H. Crossover is where |L| = 1 on the unit circle, the margin is 180 deg plus the phase of L there, and the -3 dB frequency is where |L / (1 + L)| first falls to 0.707.

The bench sweeps ratios 8 to 12 and every accepted pump code. For each ratio it takes the bands that hold the target between VC_LOW and VC_HIGH, and their neighbours that hold it somewhere in the measured control range, each at the control voltage where it does. It reports

- bw_min_mhz, the least of the crossover and the -3 dB frequency,
- bw_max_mhz, the greatest -3 dB frequency,
- pm_min_deg, the least phase margin.

## Parameters

| Parameter | Where it comes from |
|---|---|
| Band curves | `pllbench.osc.band_curves`, transient runs of bias, core, buffer and divider, every band at 0.70, 0.74, 0.82, 0.91 and 0.95 V |
| Pump up and down current | `pllbench.pump.measure`, per accepted code against VCTRL in one band, with the band scaling of IBAND_CP |
| Pump and filter leakage | `pllbench.pump.measure`, PUMP_EN = 0 at the corner's temperature |
| Detector window and reset delay | `pllbench.pump.measure` |
| VC_LOW and VC_HIGH with hysteresis | `pllbench.pump.measure` |
| R_f, C1, C2 | fit of R_f, C1 and C2 to the filter's admittance in an .ac from 1 kHz to 1 GHz |
| Current controller's pole | -3 dB frequency from VCTRL to V_bias in an .ac of bias and core at the 320 and 480 MHz settings, the lower of the two |
| VMID and the preset buffer's output resistance | operating points of bias and pump in preset, with and without 1 uA into VCTRL |
| Ring start | transient of bias, core and buffer from an operating point with RING_EN low, until the period holds within 1% |
| Divider delay | `pllbench.divider.delay_s` |
| Bias settling | `pllbench.bias.settling_us` |

The .ac of the controller runs with the ring at its balanced operating point. The replica, the amplifier and the V-to-I are static there, so V_bias's response is the controller's.

## Results

The parameter sets come from `python3 -m pllbench.model --parameters-only` at each corner on the schematics of the ring core with the cascoded band DAC (development runs, the same sets as `tests/cases/`). The loop figures come from `pllmodel.response` on those sets with codes 2, 3 and 4, and lock and relock from `pllbench.logic.lock_and_relock` on them.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| bw_min_mhz | 0.333 | 0.389 | 0.343 | at least 1 |
| bw_max_mhz | 1.763 | 1.539 | 1.704 | at most 3 |
| pm_min_deg | 51.0 | 58.9 | 46.3 | at least 50 |
| lock_us | 7.43 | 7.45 | 8.43 | at most 10 |
| relock_us | 2.95 | 3.12 | 2.62 | at most 2 |
| Gain at the settings in use (MHz/V) | 248 to 263 | 201 to 224 | 301 to 331 | |
| Current controller's pole (MHz) | 229 | 182 | 264 | |
| Pump leakage (nA) | 0.086 | 0.71 | 0.219 | |
| Ring start (ns) | 140 | 214 | 129 | |

At every corner the least bandwidth and margin come from N = 8 at code 2 in a low band, and the greatest bandwidth from N = 11 or 12 at code 4 in band 7 to 10. bandwidth_high is met at every corner and bandwidth_low at none. phase_margin is met at tt and slow, and at fast the margin falls to 46.3 deg at N = 8, code 2, band 0, where the crossover of 0.34 MHz sits only 1.15 times above the filter's zero. A model bench run at tt took about 11 minutes, 8 of them in the band curves.

The planted fault (ICP0 and ICP2 swapped in the pump) gives k = 3, 7 and 2 at codes 2, 3 and 4. At tt it moves bw_max_mhz to 2.54 and pm_min_deg to 43.8, so the phase margin row fails (pump runs of the patched tree at tt, the rest of the tt set unchanged).

## Design failures

- **Band moves in lock break lock.** `pllbench/temperature_ramp.py` runs the model locked at N = 12 while the band curves move from their -40 C to their 125 C values, with the logic's move rule (a flag held 64 cycles, then a sigma-delta dither between the two codes over 20 us). In a trial on the development parameter set with its curves scaled from 1.03 to 0.97 over 1 ms in place of measured ones, the one band move peaked the phase error at 1.6 ns and flagged four cycles in a row, which is a loss of lock. Each dithered cycle runs a whole band step away, about 7% of 25 ns. The move must be charge-neutral or dithered much faster than the reference. The ramp with curves measured at -40 and 125 C has not been run yet.
- **Standby droop.** The measured pump leakage (0.086 nA at tt, 0.71 nA at slow) drops C1 and C2 by 160 mV and 1.3 V in 100 us of standby, against the plan's 5 mV. The model holds the leakage as a droop, so the relock row carries it.
- **Current controller peaks.** The .ac from VCTRL to V_bias at tt rises by 5 dB near 180 MHz before it falls, so the -3 dB frequency (240 to 320 MHz) overstates the single pole that the model takes. At a 1 to 3 MHz loop either reading costs well under 1 deg.
- **Band curves with a lag.** The oscillator bench measures each point 3 ns after a control step and snakes the control up and down, so a point still carries some of the step before it. In a run of bands 4 to 7 at tt (development runs of the oscillator bench's band group, schematic), 15 ns of settling moved points by up to 2.8 MHz and brought band 4's segment gains from 228 to 312 MHz/V to 255 to 264 MHz/V. The response figures follow the gain directly, so the model bench waits 12 ns at each point.
- **Crossover spread over the bands.** The pump takes IBAND_CP, which scales with the band code (0.20 to 1.67 of band 8 at tt), while the ring's gain stays near 250 MHz/V in every band, since the tuning current is a large share of the ring current in the low bands. At one pump code the crossover therefore grows 2.26 times from N = 8 in band 1 to N = 12 in band 10 at tt, and no filter meets both bandwidth rows there. A sweep of R_f from 13 to 52 kohm, C1 from 20 to 75 pF, C1/C2 of 20, 25 and 30 and single codes reached at best 1.01 to 2.98 MHz, with 31 deg of margin. We left the filter as it is. The spread goes once the pump's reference follows the ring's whole current (band DAC and V-to-I) rather than the band DAC alone, or once the logic picks the pump code from the band.
- **Relock.** With the measured sets the relock takes 2.95 us at tt and 3.12 us at slow against 2 us, since after the droop above the loop reacquires rather than resumes.

