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
```

The pump current i is piecewise constant within a cycle. It changes only at the reference edge, at a feedback edge and at the end of the detector's reset. We solve the network over each such segment in closed form from its eigenvalues, so a segment costs a few exponentials and the answer does not depend on a time step.

The charge per cycle follows the pump bench's measured characteristic Q_m(e) against phase error e (FB minus REF), taken at one code, band and control voltage where the DC currents are I_up,m and I_down,m. At the setting of the cycle, whose DC currents at its band and VCTRL are I_up and I_down, the charge is

```
Q(e) = Q_m(0) (s_up + s_down) / 2 + s (Q_m(e) - Q_m(0))     s = s_up = I_up / I_up,m for e >= 0
                                                             s = s_down = I_down / I_down,m for e < 0
```

linear between the measured errors and growing by the DC current beyond the last of them. We deliver it in the same segments as before. While only the first side is on, the pump carries that side's DC current. At the second edge the error is known, and the reset segment carries a constant current that brings the cycle's charge to Q(e). With a characteristic of DC current times pulse width this is the plain switched pump again, which the unit tests check.

The leakage of pump and filter is drawn throughout.

The ring runs at F_band(Vr), linear between the measured control points and held flat from 0.15 V beyond them, where the V-to-I turns off. Within a segment we linearise F about the segment's start and integrate the phase exactly. The divider counts rising ring edges. FB rises every N edges, and CNT rises every four edges with the swallowed cycles added to the last CNT cycle, so N = 8 to 11 gives two CNT edges per FB cycle and N = 12 gives three. Both reach the logic one divider delay later. An FB crossing is found by a secant guess and up to three Newton steps on the phase; a CNT edge only has to be counted and takes the secant guess.

The detector is the tristate state machine. The first of REF and FB sets UP or DN, the second starts the reset, and both stay on for the reset delay. At the reset the flags latch PH_LATE when FB came later than the window and PH_EARLY when it came earlier. VC_LOW and VC_HIGH compare VCTRL at the end of the cycle with their trip points and hysteresis.

The inputs act as follows.

| Input | Model |
|---|---|
| RING_EN = 0 | no ring edges. After it rises the ring runs once the measured start time has passed |
| DIV_RSTB = 0 | divider and detector held, no edges, no pulses, both flags low. On release the detector misses that reference edge and the first FB edge is the Nth ring edge after it |
| PUMP_EN = 0 | no pump current, the leakage remains. The first rise after a standby, a cycle with RING_EN, PUMP_EN and PRESET all low, scales each side's current by the measured share for the reference cycles since the rise; a rise after PRESET delivers the DC current |
| PRESET = 1 | the buffer drives VCTRL toward VMID through its measured output resistance, and C1 follows through R_f |
| RATIO | the divider takes a new ratio at its FB edge |

A call to `Loop.cycle` takes 50 to 100 us on this machine.

### Sampled response

Each cycle the pump puts a charge I e into the filter, e being the phase error in seconds, in a pulse much shorter than the cycle. I is the pump's gain near balance: on each side a least-squares line through the measured charge at 0, 20 and 50 ps, pinned at zero error, scaled to the setting by that side's current as in the cycle model, and the mean of the two sides. The feedback edge then moves by T times the sampled impulse response of

```
H(s) = I K (1 + s tau_z) / (N C s^2 (1 + s tau_p) (1 + s tau_c))
```

with C = C1 + C2, tau_z = R_f C1, tau_p = R_f C1 C2 / C, tau_c = 1 / (2 pi f_c) and K the band's gain at the operating point. The open-loop gain is therefore

```
L(z) = T sum over n of h(nT) z^-n
```

which we sum in closed form from the partial fractions of H. Crossover is where |L| = 1 on the unit circle, the margin is 180 deg plus the phase of L there, and the -3 dB frequency is where |L / (1 + L)| first falls to 0.707.

The bench sweeps ratios 8 to 12 and every accepted pump code, which is code 3 alone. For each ratio it takes the bands that hold the target between VC_LOW and VC_HIGH, and their neighbours that hold it somewhere in the measured control range, each at the control voltage where it does. It writes every setting it sweeps to `settings.csv` in its run folder (corner, N, code, band, control voltage, crossover, -3 dB frequency, margin, pump gain and oscillator gain), prints that path on its `run:` line, and reports

- bw_min_mhz, the least of the crossover and the -3 dB frequency,
- bw_max_mhz, the greatest -3 dB frequency,
- pm_min_deg, the least phase margin.

## Parameters

| Parameter | Where it comes from |
|---|---|
| Band curves | `pllbench.osc.band_curves`, transient runs of bias, core, buffer and the divider's first cell, every band at 0.70, 0.74, 0.82, 0.91 and 0.95 V |
| Pump up and down current | `pllbench.pump.measure`, per accepted code, in every band at 0.70 to 0.95 V in 50 mV steps |
| Charge per cycle | `pllbench.pump.measure`, a transient of bias, core, detector, pump and filter at errors of 0, 20, 50, 100 and 300 ps and 1 ns on each side, with the DC currents of its setting |
| Pump and filter leakage | `pllbench.pump.measure`, PUMP_EN = 0 at the corner's temperature |
| Detector window and reset delay | `pllbench.pump.measure` |
| VC_LOW and VC_HIGH with hysteresis | `pllbench.pump.measure` |
| R_f, C1, C2 | fit of R_f, C1 and C2 to the filter's admittance in an .ac from 1 kHz to 1 GHz |
| Current controller's pole | -3 dB frequency from VCTRL to V_bias in an .ac of bias and core at the 320 and 480 MHz settings, the lower of the two |
| VMID and the preset buffer's output resistance | operating points of bias and pump in preset, with and without 1 uA into VCTRL |
| Ring start | transient of bias, core and buffer from an operating point with RING_EN low, until the period holds within 1% |
| Pump after a wake | `pllbench.wake.pump_after_wake`, bias, core and pump through 100 us of standby and the logic's wake at the 480 MHz setting, each side held on from PUMP_EN, its mean current in 25 ns windows over the following microsecond as a share of its current before standby |
| Divider delay | `pllbench.divider.delay_s` |
| Bias settling | `pllbench.bias.settling_us` |

The .ac of the controller runs with the ring at its balanced operating point. The replica, the amplifier and the V-to-I are static there, so V_bias's response is the controller's.

## Loop filter

We set the crossover by the ratio of R_f to R_vi, both 1 um wide rppd, from

```
f_c = k p eta (R_f / R_vi) f_ref / (2 pi m)
```

with k = 4 (code 3), m = 12 and f_ref = 40 MHz. With p = 0.74 and eta = 0.78 a nominal crossover of 1.43 MHz needs R_f / R_vi = 1.17, which is R_f of 1 x 50.3 um beside the core's R_vi of 1 x 43 um. The first round of model bench runs below took that filter, with C1 of 42.9 pF for a zero at a fifth of the crossover and C2 of 1.40 pF. It gave crossovers of 1.83 to 2.31 MHz, 1.3 to 1.6 times the formula's. At tt the product that the model sees, K R_vi (3 I_CP) / f, is 0.69 to 0.77 against the 0.58 of the assumed p and eta, and the pump's charge near balance runs 1.03 to 1.40 times its DC current (table below). We therefore scaled R_f by 0.71, near the middle of the scales that kept every corner of the first round inside 1.2 MHz and 2.7 MHz in the model, and raised C1 and C2 to keep the zero and the capacitor ratio.

| Element | Device | Value at tt |
|---|---|---|
| R_f | rppd, w = 1 um, l = 35.6 um | 9.22 kohm, 0.829 of R_vi at tt, slow and fast |
| C1 | eight cap_cmim of 71 x 71 um in parallel | 60.6 pF, zero at 285 kHz |
| C2 | one cap_cmim of 37.1 x 37.1 um | 2.07 pF, C1/C2 of 25 with 0.35 pF of pump, comparators, core and wire on VCTRL |

The resistor ratio and the capacitor values come from operating points and an .ac of the bare devices at each corner (development runs of the kit's models). The MIM takes 0.042 mm2. The model's C2 is the filter's own, fitted to its admittance, and leaves out the 0.35 pF on VCTRL. Adding it in the model lowers the margin by about 1.3 deg and moves bw_min and bw_max by about 1% (development runs of `pllmodel.response` on the second round's sets).

## Results

### Sign-off run

The clean-clone sign-off run of commit 7d21d81 that the README names (started 2026-12-26 at 10:55 UTC, extracted core, committed filter and pump, the pump's charge curve from Gear integration at reltol 1e-4, transient decks on KLU, the divider's first cell in the oscillator decks) gave these figures, the same as the clean-clone runs of 1486cd5 (started 2026-12-24 at 16:38 UTC) and 8440181 (started 2026-12-25 at 18:55 UTC). Its `settings.csv` holds 12, 11 and 14 settings at tt, slow and fast. The same run measured the pump's current after a wake at 96.6 to 102.8% of its DC current at tt, 94.2 to 100.8% at slow and 98.5 to 105.7% at fast, and the model's relock takes those shares.

| Figure | tt | slow | fast |
|---|---|---|---|
| bw_min_mhz | 1.31 | 1.21 | 1.45 |
| bw_max_mhz | 2.13 | 2.24 | 2.35 |
| pm_min_deg | 67.7 | 67.6 | 66.8 |
| crossover over all settings (MHz) | 1.31 to 1.47 | 1.21 to 1.51 | 1.45 to 1.61 |
| -3 dB frequency over all settings (MHz) | 1.88 to 2.13 | 1.73 to 2.24 | 2.08 to 2.35 |
| lock_us and relock_us, model and RTL | 6.58, 1.30 | 6.88, 1.20 | 6.73, 1.30 |
| jitter estimate (ps) and the bias path's share (%) | 66, 86 | 78, 92 | 57, 90 |

At slow the widest setting is N = 8 in band 3 and the narrowest N = 12 in band 8 at 0.954 V, a neighbour band that holds the target just above VC_HIGH.

### Development runs

The figures below come from development runs of the model bench, `signoff sim signoff/pll.toml model --corner CORNER --schematic`, on the schematics with the core's new pump reference (IBAND_CP a twelfth of the whole reference current) and the core, pump and detector netlists as they stood from 16:20 UTC on 2026-12-23 to the end of both rounds, one corner after another. The first round ran with the filter of R_f = 13.0 kohm and C1 = 42.9 pF while the pump bench's code was still changing, the second, from 17:27 UTC, with the filter above and one pump bench throughout. Each run's folder holds `settings.csv`.

| Figure | tt | slow | fast | Plan | Limit |
|---|---|---|---|---|---|
| bw_min_mhz, first round | 1.83 | 1.83 | 2.12 | at least 1.2 | at least 1 |
| bw_max_mhz, first round | 3.11 | 3.28 | 3.55 | at most 2.7 | at most 3 |
| bw_min_mhz | 1.39 | 1.36 | 1.53 | at least 1.2 | at least 1 |
| bw_max_mhz | 2.26 | 2.31 | 2.43 | at most 2.7 | at most 3 |
| pm_min_deg | 67.8 | 67.6 | 67.0 | at least 58 | at least 50 |
| lock_us, model and RTL | 6.73 | 7.00 | 6.80 | | at most 10 |
| relock_us, model and RTL | 1.25 | 1.25 | 1.27 | | at most 2 |

The charge per cycle near balance, against the DC current at the same setting (code 3, band 8), is what the model takes for the pump's gain.

| Charge slope near balance over DC current | tt | slow | fast |
|---|---|---|---|
| late side, first round | 1.18 | 1.29 | 1.00 |
| early side, first round | 1.03 | 1.40 | 1.18 |
| late side | 1.21 | 1.36 | 1.04 |
| early side | 1.13 | 1.43 | 1.16 |

The model bench sweeps these settings in the second round, each band at the control voltage where it holds N times 40 MHz, code 3 throughout.

At tt:

| N | Band | VCTRL (V) | Crossover (MHz) | -3 dB (MHz) | Margin (deg) | Pump gain (uA) | Oscillator gain (MHz/V) |
|---|---|---|---|---|---|---|---|
| 8 | 1 | 0.846 | 1.514 | 2.206 | 67.8 | 22.6 | 375 |
| 8 | 2 | 0.739 | 1.546 | 2.258 | 67.8 | 22.7 | 380 |
| 9 | 2 | 0.848 | 1.479 | 2.148 | 67.8 | 25.7 | 361 |
| 9 | 3 | 0.741 | 1.503 | 2.188 | 67.8 | 25.9 | 365 |
| 10 | 3 | 0.854 | 1.452 | 2.104 | 67.8 | 29.0 | 349 |
| 10 | 4 | 0.744 | 1.475 | 2.142 | 67.8 | 29.1 | 354 |
| 11 | 4 | 0.860 | 1.434 | 2.075 | 67.8 | 32.3 | 340 |
| 11 | 5 | 0.752 | 1.453 | 2.106 | 67.8 | 32.4 | 344 |
| 12 | 5 | 0.872 | 1.393 | 2.009 | 67.8 | 35.7 | 325 |
| 12 | 6 | 0.766 | 1.408 | 2.032 | 67.8 | 35.9 | 327 |

At slow:

| N | Band | VCTRL (V) | Crossover (MHz) | -3 dB (MHz) | Margin (deg) | Pump gain (uA) | Oscillator gain (MHz/V) |
|---|---|---|---|---|---|---|---|
| 8 | 2 | 0.904 | 1.506 | 2.234 | 67.7 | 29.3 | 260 |
| 8 | 3 | 0.785 | 1.550 | 2.311 | 67.6 | 29.5 | 266 |
| 9 | 3 | 0.938 | 1.520 | 2.258 | 67.7 | 33.5 | 258 |
| 9 | 4 | 0.811 | 1.525 | 2.267 | 67.6 | 33.6 | 258 |
| 10 | 5 | 0.851 | 1.483 | 2.195 | 67.8 | 38.1 | 246 |
| 10 | 6 | 0.727 | 1.505 | 2.232 | 67.7 | 38.2 | 249 |
| 11 | 6 | 0.892 | 1.419 | 2.085 | 67.9 | 42.6 | 231 |
| 11 | 7 | 0.772 | 1.431 | 2.105 | 67.9 | 42.9 | 231 |
| 12 | 7 | 0.946 | 1.437 | 2.115 | 67.9 | 47.2 | 230 |
| 12 | 8 | 0.820 | 1.432 | 2.107 | 67.9 | 47.5 | 228 |
| 12 | 9 | 0.701 | 1.363 | 1.989 | 68.1 | 47.7 | 215 |

At fast:

| N | Band | VCTRL (V) | Crossover (MHz) | -3 dB (MHz) | Margin (deg) | Pump gain (uA) | Oscillator gain (MHz/V) |
|---|---|---|---|---|---|---|---|
| 8 | 0 | 0.790 | 1.627 | 2.369 | 67.1 | 19.8 | 508 |
| 8 | 1 | 0.698 | 1.667 | 2.435 | 67.1 | 20.1 | 512 |
| 9 | 0 | 0.869 | 1.602 | 2.329 | 67.1 | 22.3 | 499 |
| 9 | 1 | 0.777 | 1.619 | 2.356 | 67.1 | 22.6 | 498 |
| 9 | 2 | 0.686 | 1.664 | 2.429 | 67.1 | 23.3 | 497 |
| 10 | 1 | 0.859 | 1.565 | 2.270 | 67.0 | 25.1 | 480 |
| 10 | 2 | 0.767 | 1.610 | 2.341 | 67.1 | 25.4 | 488 |
| 11 | 2 | 0.851 | 1.551 | 2.247 | 67.0 | 28.0 | 469 |
| 11 | 3 | 0.760 | 1.578 | 2.290 | 67.1 | 28.4 | 472 |
| 12 | 3 | 0.846 | 1.534 | 2.220 | 67.0 | 31.1 | 456 |
| 12 | 4 | 0.750 | 1.588 | 2.305 | 67.1 | 31.2 | 471 |

Within one corner the crossover moves by 1.09 to 1.14:1 over ratio and band, so the new pump reference has taken out the band 0 problem (finding 22). Over the corners it runs from 1.36 to 1.67 MHz, 1.22:1, and the nominal crossover at tt is 1.39 to 1.55 MHz. That spread rests partly on the pump. With the charge per cycle replaced by the DC current over the pulse, the same sets and filter give crossovers of 1.20 to 1.34 MHz at tt, 1.00 to 1.14 at slow and 1.41 to 1.53 at fast, a spread of 1.53:1 that no R_f fits into the window (development runs of `pllmodel.response` on the first round's sets with the filter above). The slow corner's charge slope of 1.3 to 1.4 times its DC current lifts the slow corner into the window. If the pump comes to the plan's 0.95 to 1.05, the filter has to be chosen again and the spread over the corners narrowed elsewhere.

The narrower loop passes more of the bias path's noise. The jitter estimate went from 54, 56 and 43 ps in the first round to 66, 70 and 53 ps in the second at tt, slow and fast, with the bias path's share at 84 to 93% in both.

The planted fault (ICP0 and ICP2 swapped in the pump) turns code 3 into k = 7. With the pump currents of the second round's sets scaled by 7/4, bw_max_mhz rises to 4.30 at tt, 4.36 at slow and 4.67 at fast (development runs of `pllmodel.response`). The sign-off run aims the fault at the pump bench's pump_ratio row instead, which reads the patched pump itself in a few minutes a corner.

### Bench time

The model bench logs the wall time of each part. We ran it at tt on the extracted core twice on the same tree, once with its transient decks on KLU as committed and once on Sparse 1.3, side by side with one other bench (development runs of `signoff sim signoff/pll.toml model --corner tt`, started 10:03 UTC on 2026-12-24). The KLU run took 9.7 minutes and 880 s of CPU, the Sparse run 11.5 minutes and 1075 s.

| Part | KLU (s) | Sparse 1.3 (s) | KLU, divider's first cell (s) |
|---|---|---|---|
| oscillator band curves | 185 | 234 | 97 |
| pump, detector and comparators | 218 | 207 | 207 |
| divider delay and bias settling | 10 | 8 | 10 |
| filter, controller pole, preset buffer and ring start | 30 | 39 | 32 |
| loop response | under 1 | under 1 | under 1 |
| lock and relock, RTL and model | 5 | 7 | 5 |
| jitter estimate | 132 | 189 | 63 |

The third column is a later development run at tt alone with the oscillator decks on the divider's first cell (VCO core notes, Divider load), which took 7.0 minutes and 575 s of CPU. The oscillator part runs two chains of bands side by side, so it counts twice in CPU time. The pump part is mostly DC sweeps, which KLU does not speed up. The pump, oscillator and jitter parts belong to those blocks' own modules. The two runs' figures differ where the band curves' small shifts move a chosen setting (jitter notes, Solver).

### Earlier pump reference

Before this change IBAND_CP copied the band DAC's bits and a small base, and the register took codes 3 and 4. On the committed sets of that design bw_min_mhz was 0.65 at tt, 0.81 at slow and 0.68 at fast, from band 0 near the top of the control range, and bw_max_mhz 2.41, 2.18 and 2.48 (development runs of `pllmodel.response`). No R_f scale or single code met both bandwidth rows then, because the crossover followed the DAC's share of I_ref.

## Temperature ramp

`make temperature-ramp` runs the model locked at N = 12 and pump code 3 on the committed typical parameter set, with band curves that the oscillator bench measures at typical process and 1.2 V at -40 C and at 125 C. Over 4 ms the curves move linearly from the cold set to the hot one, updated every 40 cycles, and the logic's band move rule watches VC_LOW and VC_HIGH. One run of the target on the earlier pump reference and filter (schematic curves, model) gave the figures below. We have not run it again on this design.

| Figure | Value |
|---|---|
| band 5 at 0.82 V, -40 C and 125 C (MHz) | 466.0, 467.9 |
| gain of band 5 from 0.74 to 0.91 V, -40 C and 125 C (MHz/V) | 368, 246 |
| band and control voltage at the start, at the end | 5 at 0.860 V, 5 at 0.871 V |
| band moves | 0 |
| largest phase error after the start (ps) | 0.56 |
| lock held throughout | yes |

The bias block holds the ring's frequency within 0.4% over temperature at this setting, so the control voltage moves 11 mV and no band move is needed. The ramp therefore does not exercise a band move on measured curves.

## Design failures

- **Band moves in lock.** `pllbench/temperature_ramp.py` runs the model locked at N = 12 while the band curves move from their -40 C to their 125 C values, with the logic's move rule. In a trial on a hand-typed parameter set with its curves scaled from 1.03 to 0.97 over 1 ms in place of measured ones, the one band move peaked the phase error at 1.6 ns, because each dithered cycle runs a whole band step away (about 7% of 25 ns). The logic now judges loss by the count alone during a move, which keeps lock but not the phase. The ramp with measured curves is under Temperature ramp above.
- **Current controller peaks.** The .ac from VCTRL to V_bias at tt rises by 5 dB near 180 MHz before it falls, so the -3 dB frequency overstates the single pole that the model takes. At a 1 to 3 MHz loop either reading costs well under 1 deg.
- **Band curves with a lag.** The oscillator bench measures each point 3 ns after a control step and snakes the control up and down, so a point still carries some of the step before it. In a run of bands 4 to 7 at tt (development runs of the oscillator bench's band group, schematic), 15 ns of settling moved points by up to 2.8 MHz. The response figures follow the gain directly, so the model bench waits 8 ns at each point.
- **Crossover spread with a revised core.** With a revised ring core (cascoded DAC with no base of its own, pump copy of 4 + 2 x BAND units) the pump's reference no longer followed the ring's current, and the crossover grew 2.26 times over the bands in use at tt. That core was not taken (see the core's notes). The pump's reference now copies the whole reference current.
- **Relock at slow.** The first logic started the divider 0.1 us after the ring on a wake, while the ring takes 0.12 us to start at slow (measured ring start of the slow set). The loop then reacquired from a large phase error and relock took 2.80 us at slow. The logic now waits 0.2 us, and relock takes 1.30 us.
