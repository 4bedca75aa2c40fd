# Random jitter

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random jitter of the clock generator cannot be simulated directly. We estimate it from simulated sensitivities and simulated device noise, and every jitter and phase-noise figure in this project is such an estimate. The ring's phase noise comes from its impulse sensitivity function (ISF) and the noise of its devices over the cycle. The pump, the filter resistor and the bias path add noise that the closed loop shapes. The jitter is the phase noise integrated from 10 kHz to 20 MHz.

`pllbench.noise.jitter(parameters, folder, settings)` makes the estimate for the model bench. By hand, `python3 -m pllbench.noise PARAMETERS` runs it at the corner in SIGNOFF_CORNER on a parameter file from `python3 -m pllbench.model --parameters-only`, over every ratio with each band that holds it and every accepted pump code. `--reuse` repeats the estimate from the sources already in the run folder, and `--plot` writes the phase-noise plot of the worst setting. The simulations are in `pllbench/noise.py` and the arithmetic is in `pllmodel/noise.py`.

## Ring

### Impulse sensitivity

One transient holds the bias block, vco_core, vco_buffer and the divider with the loads that the oscillator bench gives them, at the band and control voltage of the given setting nearest 480 MHz. The divider is held in reset, so its clock input loads the buffer but does not switch. Small charge kicks go across three devices of stage 4, one device at a time:

| Kicked device | Kick | Copies in the ring |
|---|---|---|
| pair (Xpair4a) | drain OUTN to common4 | 8 |
| load (Xload4a) | VDD to drain OUTN | 8 |
| tail (Xtail4) | common4 to VSS | 4 |

Each kick is a 1 fC trapezoid 25 ps long, in the direction of the device's own channel current. A kick follows every three cycles and lands a 36th of a cycle later than the one before, so each device is kicked at 12 phases spread over the cycle. The signs alternate, so the kicked run never strays far from an unkicked one and the second-order part of the response averages out.

The same deck runs twice, first without kicks and then with them, at `reltol=1e-4` and 100 time steps a cycle. From 70 ns on, the delay of each zero crossing of OUTP - OUTN against the run without kicks is fitted by least squares. Each kick adds a final step s less a part that dies away as exp(-t / tau), with one tau for all kicks. The fit tries tau from 0.5 to 16 cycles and no such part at all, and keeps the model that the Bayesian information criterion prefers. Crossings less than one cycle after a kick are left out, since the swing is still disturbed there. A fit that leaves more than 50 fs rms fails the bench. A final step of s seconds from a kick of charge q at phase x gives

h(x) = -2 pi s / (T q)  (rad/C),

which is Hajimiri's Gamma(x) / q_max measured directly, so q_max never appears. The phase x is counted from the rising crossing of OUTP - OUTN before the kick. The 12 points are interpolated onto 32 phases. The pair and the load of the other half of a stage see the same ISF and bias half a cycle later, and the four stages repeat stage 4 an eighth of a cycle apart, so their cycle means are those of the kicked devices.

### Device noise

The terminal voltages of each kicked device over the last cycle of the run without kicks give 32 bias points per device. A second deck holds 96 copies of the three devices, each on ideal sources at one bias point, with its drain current read through a current-controlled source. One `.noise` analysis per copy (without KLU) gives the drain current noise at 1 kHz and 1 GHz, and we split it into a white level W and a flicker coefficient F with S(f) = W + F / f.

### Phase noise

For each kind of device d with n_d copies, and means taken over the cycle,

S_phi(f) = sum over d of n_d ( mean(h_d^2 W_d) + mean(h_d sqrt(F_d))^2 / f ) / (2 pi f)^2.

This is the cyclostationary form of Hajimiri's result: the rms of the ISF weights white noise and the mean of the ISF weights flicker noise, each with the noise modulated by the bias over the cycle. S_phi is one-sided and L(f) = S_phi / 2.

## Loop

The closed loop shapes each source. The open-loop gain G(f) is the model's exact sampled gain (`pllmodel.response.open_loop`) at the setting. A noise voltage on the control node reaches the output phase through

A(f) = K_vco / (j f (1 + j f / f_c)),

with K_vco the band curve's slope in Hz/V and f_c the current controller's pole. Z(f) is the filter's impedance (R_f in series with C1, C2 across) and H_R(f) the share of a voltage in series with R_f that reaches the control node. Each source passes through its own transfer and then through 1 / (1 + G):

| Source | Noise | Transfer to the output phase |
|---|---|---|
| oscillator | S_phi of the ring | 1 |
| pump | d k W_p + (d k)^2 F_p / f | Z A |
| filter resistor | 4 k T R_f | H_R A |
| bias and V-to-I | S_b | A |

- The pump's noise comes from `.noise` of bias, core and pump with both switches closed and the control node held, as current into the control node. It reaches the filter only while the switches are closed, for a reset delay t_r of each reference cycle, so d = t_r f_ref. White noise passes with d and slow noise with d^2. W_p and F_p come from the spectrum at 10 kHz and 20 MHz, and k is the setting's pump current over the simulated one.
- S_b is the noise on V_bias, the ring's tail gate, from the same deck, referred to the control node through the gain from VCTRL to V_bias. It holds the bias block, the band DAC, the V-to-I with its folding stage, the reference diode, Mp1, the current controller's amplifier and the replica.

The rms jitter is

sigma_t = sqrt( integral from 10 kHz to 20 MHz of S_out(f) df ) / (2 pi f_out),

and each source's share is its own integral over the sum of all, in %. The shares add up to 100 because the sources are taken as independent.

## One simulation, many settings

The simulations run once per corner, at the given setting nearest 480 MHz. The other settings reuse them:

- The model's G, K_vco, pump current and filter are exact at each setting.
- The ring's white part scales with its frequency and its flicker part with the square. This holds for a ring whose swing and node capacitance stay fixed while its current follows the frequency, as the swing controller keeps them.
- The pump's white part scales with its current and its flicker part with the square.
- The bias noise is split into white and flicker parts in the same way and scaled like the ring's, because the reference current follows the frequency from band to band. The V-to-I's own share does not follow the band, but it is small.

## What the method leaves out

- The reference clock is taken as clean, and the divider, detector, buffer and logic add no noise.
- The swing controller's noise (its amplifier, replica and the V4 divider) moves V_load, which the estimate does not follow. Only noise that reaches V_bias counts.
- Stage 4 carries the buffer and stands for every stage. Stages 1 to 3 have a little less capacitance on their nodes, so their ISF is a little larger.
- Induced gate noise and the noise of the junctions and wires are left out.
- The pump's mismatch, leakage and the spur are not noise and are left out.
- The noise of the supply is not random jitter and is judged by the supply rows.
- The late part of a kick's response is counted in full. Its time constant is a few ns, so at 20 MHz it would pass at about 0.9 of its size.
- The loop's suppression uses the sampled gain, while the injection transfers A, Z and H_R are continuous. Above a few MHz the sampled and continuous loops part, which matters little where the ring dominates.

## Results

Every figure here is an estimate from simulated sensitivities and device noise on the schematics, shaped by the model.

The design in this landing, at tt, comes from `make noise` (`python3 -m pllbench.noise tests/cases/model_tt.json --plot`, the committed parameter set, accepted pump codes 3 and 4). It also wrote the plot below. The slow and fast figures are the model bench's, in the sign-off run that the README names.

| Figure | tt |
|---|---|
| ring frequency in the kick runs (MHz) | 482.8 |
| fit residual (fs rms) | 12.8 |
| worst setting, N, code, band, VCTRL (V) | 8, 3, 1, 0.851 |
| jitter_ps, worst setting | 111.3 |
| jitter_oscillator_pct | 11.1 |
| jitter_pump_pct | 0.007 |
| jitter_filter_pct | 0.10 |
| jitter_bias_pct | 88.8 |

The specification's limit of 15 ps is missed by a factor of 7 at tt. The bias and V-to-I path carries almost all of it, and it peaks near 400 kHz, inside the loop's 0.8 to 2.3 MHz bandwidth at tt, where the loop's gain no longer suppresses it much.

### Revised core, not taken

These runs were made on a revised ring core that the core's notes describe and that was not taken, each from one run of `python3 -m pllbench.noise` with SIGNOFF_CORNER set, on the parameter file that `python3 -m pllbench.model --parameters-only` wrote at the same corner, with pump codes 2, 3 and 4. The core was still being changed between the parameter runs and the noise runs, so the ring in the kick runs lands within 1% of the 480 MHz that the parameters give.

| Figure | tt | slow | fast |
|---|---|---|---|
| simulated setting, band and VCTRL (V) | 9, 0.822 | 11, 0.831 | 6, 0.849 |
| ring frequency in the kick runs (MHz) | 479.3 | 476.1 | 482.4 |
| fit misfit (fs rms) | 10.8 | 8.7 | 25.9 |
| pair ISF, rms and mean (1e12 rad/C) | 7.31, 0.62 | 11.42, -10.96 | 6.59, 0.25 |
| load ISF, rms and mean (1e12 rad/C) | 7.12, 2.88 | 17.27, 17.27 | 6.82, 3.07 |
| tail ISF, rms and mean (1e12 rad/C) | 5.31, -3.30 | 6.12, -5.25 | 5.15, -3.09 |
| free-running ring L at 1 MHz (dBc/Hz) | -86.7 | -77.0 | -87.4 |
| jitter at N = 12 and the simulated setting, code 2 (ps rms) | 137.1 | 223.8 | 126.8 |
| worst setting, N, code and band | 8, 2, 1 | 8, 2, 3 | 8, 2, 0 |
| closed-loop -3 dB at the worst setting (MHz) | 0.52 | 0.54 | 0.51 |
| jitter_ps, worst setting | 270.1 | 352.7 | 251.6 |
| jitter_oscillator_pct | 9.3 | 48.5 | 10.1 |
| jitter_pump_pct | 0.001 | 0.001 | 0.002 |
| jitter_filter_pct | 0.03 | 0.01 | 0.04 |
| jitter_bias_pct | 90.7 | 51.5 | 89.8 |
| bench wall time (min) | 8.6 | 8.3 | 9.0 |

The specification's limit of 15 ps is missed at every corner, by a factor of 17 to 24.

- The bias path carries most of the jitter at tt and fast. In a development run of the static deck at tt (band 5 at 0.866 V), about half of the noise on V_bias at 1 MHz came from the bias block (the beta multiplier's core devices and its output mirrors) and the rest from the band DAC's mirror, the reference diode, Mp1, the replica tail and the folding stage. The band DAC copies the bias block's 10 uA several times over, so the bias block's noise reaches the ring's current with that gain.
- The ring's own share comes mostly from flicker noise through the mean of the load's and the tail's ISF. The loads are 0.13 um long.
- At slow most of each kick's delay arrives over about 2.5 cycles after the kick, whatever its phase, so the ISF's mean is as large as its rms and the ring is about 10 dB noisier than at tt.
- The worst setting is always N = 8 at code 2, where the closed loop is about 0.5 MHz wide, under the specification's 1 to 3 MHz. The ring and bias noise pass from there up.
- Pump and filter resistor add under 0.1% of the variance.

A filter on the bias current into the core (an rppd and a MIM on the DAC's mirror gate), longer ring loads and a loop of 1 to 3 MHz at every setting should each reduce the figure. None of these has been tried.

![Phase noise by source](../plots/phase_noise.png)

## Design failures

These were met while building the bench, on the schematic at typical in band 5 at 0.866 V unless the bullet says otherwise.

- At ngspice's default reltol of 1e-3 the ring's period wandered by up to 1.2 ps from cycle to cycle, and by 0.6 ps at 200 steps a cycle, which is more than a 1 fC kick moves it. At `reltol=1e-4` and 100 steps a cycle the period holds within 0.03 ps and agrees with 200 steps within 0.05%.
- With the divider running, the period moved by 0.25 ps in a pattern that repeats every N cycles, and the fit took it for kick response. The divider is now held in reset.
- The first crossing after a kick sits about 1 ps off the kick's final delay of about 2 ps, and the second still 0.1 ps off, so crossings within a cycle of a kick are left out.
- With kicks of one sign and a fitted cubic trend in place of a reference run, each device's mean ISF moved by up to 1 ps of step when the trend's order changed, because a ramp of equal steps looks like a change of period. The folded V-to-I also settles for about 100 ns and then wanders by 0.25 ps about any low-order trend. The run without kicks and the alternating signs took both away.
- At the slow corner a kick's delay kept creeping for about two cycles after the kick, and a fit of steps alone left 127 fs rms even with two cycles left out after each kick (slow, band 11 at 0.831 V). The fit now allows each kick a decaying part, and the ISF's means and rms values then move by under 4% whether one or two cycles after each kick are left out, at slow and at tt.
