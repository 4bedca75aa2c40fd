# Closed loop

## Bench

The loop bench (`python3 -m pllbench.loop`, row `loop` in `signoff/pll.toml`) runs the whole analog top, `analog/pll_analog.spice`, on transistors at ratio 12 with the pump multiple k = 4. It works in three steps.

1. Two or three short oscillator runs (bias, ring, buffer and the divider's running first cell, as in the oscillator bench) find the band and control voltage for 480 MHz at the corner. The first run measures bands 0 and 15 at 0.82 V and predicts the band from the linear DAC. It only has to pick a band, so it opens its windows 40 ns after the start pulse and takes 80 ps steps. The next run measures that band at 0.74, 0.82 and 0.91 V with 40 ps steps, and a neighbour is tried if 480 MHz is out of its reach.
2. A release run with the reference held low finds where the first feedback edge lands after DIV_RSTB rises. It ends 40 ns after the release, since the first feedback edge comes about 25 ns after it.
3. The loop run starts from the preset band and control voltage (an initial condition on both filter nodes), releases the divider and detector at 150 ns, and starts the reference 1 ns ahead of the first feedback edge. It stops once the phase error has held, and after 120 reference cycles at most.

Digital inputs come from kit inverters, the reference from a 100 ps pulse behind 200 ohm, and every logic output is loaded with a kit inverter. The bench prints `locked`, `power_mw`, `settle_us`, `peak_error_ps`, the preset it used and `loop_cycles`, the reference cycles the loop run took, and writes `phase_errors.csv` in its run folder. Lock means the phase error at the detector inputs settles within 2% of the 1 ns step (20 ps) and holds for 20 cycles, with no slipped cycle and a final error inside the 1 ns window.

The deck itself stops the loop run. From cycle 40 on, every 4 cycles, its control block pauses the transient half a cycle after a reference edge, measures the last 20 reference and feedback edges with `meas`, and ends the run if each of those 20 errors lies within 20 ps of their mean. Otherwise it deletes the breakpoint, sets the next one and resumes. A breakpoint stays set until it is deleted, so each new `stop when time > T` follows a `delete all`. The bench then judges settling, lock and the final error from the stored waveform as before, so a run that stopped early always reads as settled, over the mean of its own last 20 cycles. `tests/test_loop.py` runs the same control lines on a deck of two sources with known edges.

## Relock after standby

The wake bench (`python3 -m pllbench.wake`, bench `wake` in `signoff/pll.toml`) runs the analog top on transistors through 100 us of standby and the logic's wake, at ratio 12 and pump code 3 in the band for 480 MHz.

1. The loop bench's preset runs find the band and control voltage for 480 MHz, and a held oscillator run at that point moves the control voltage by the remaining frequency error over the band's gain, so that the loop enters standby where it would be locked.
2. The standby run starts from the operating point with the ring, pump and preset as in lock, both filter nodes at that control voltage and DIV_RSTB low. At 5 ns RING_EN and PUMP_EN fall together, as the logic drops them, and the run goes on to 100 us with steps of up to 200 ns. The reference is held low, since with DIV_RSTB low it reaches only the detector's input gates. Every node's waveform goes to a raw file.
3. The wake run starts from the operating point with every node at its voltage at the end of the standby run, except the nets that only resistors reach, which KLU takes no initial condition on. The reference runs from 4 cycles before the wake edge, RING_EN rises 0.3 ns after it, DIV_RSTB 8 cycles later and PUMP_EN one cycle after that, as `pll_sequencer` raises them. The run stops by the loop bench's settling rule, checked from the first edge on which the lock detector can have found lock, or 2.5 us after the register write that ends standby.

ngspice's least step is 1e-11 of its step limit. One run through standby and wake with a 200 ns limit stopped on "timestep too small" within a microsecond of the wake at every corner we tried, and so did the wake run alone with a 100 ps limit at fast and a 200 ps limit at tt and fast, on KLU or Sparse 1.3, trapezoidal or Gear. A 200 ps limit also moves the ring's frequency, as the loop bench's 80 ps did (Time step below): at slow the loop settled with VCTRL at 0.859 V against 0.821 V at 40 ps, and relock took 2.05 us against 1.175. The wake run therefore keeps the loop bench's 40 ps (development runs of the bench on 2026-12-26, extracted core).

The bench reads PH_EARLY and PH_LATE 1 ns before each reference edge and counts CNT's rising edges in each reference cycle. It then applies the lock detector and sequencer of the logic edge by edge: the detector's decision on an edge reads the flags sampled two edges earlier and the CNT count of the cycle that ended three edges earlier, as the logic's synchronisers give them, it is active from the edge after PUMP_EN rises, lock needs 32 clean decisions in a row and rises on the next edge, and four flagged decisions in a row or a running count two away from the expected one drop it. `tests/test_wake.py` checks these rules on made-up sequences. Relock is timed from three reference cycles before RING_EN rises, the earliest that the register write ending standby can land for the logic's two-flop synchroniser to raise RING_EN on that edge. The bench fails if VC_LOW or VC_HIGH is set at the wake, where the logic would search, or stays set for the 64 cycles after which it would move the band that the bench holds.

| Figure | Meaning |
|---|---|
| `relock_us` | register write to lock by the lock detector's rule, nan if lock does not come |
| `locked_to_end` | 1 when that lock holds to the end of the run |
| `flagged_cycles` | reference cycles with a phase flag from the detector's first decision on |
| `comparator_run` | longest run of cycles with VC_LOW or VC_HIGH set after the wake |
| `final_error_ps` | mean phase error over the last eight cycles |
| `droop_mv` | VCTRL's fall over the standby |

In the sign-off run that the README names:

| Figure | tt | slow | fast |
|---|---|---|---|
| band, control voltage entering standby (V) | 7, 0.7480 | 9, 0.8214 | 4, 0.8216 |
| `droop_mv` | 4.1 | 2.6 | 10.5 |
| `relock_us` | 1.175 | 1.175 | 1.425 |
| `locked_to_end` | 1 | 1 | 1 |
| `flagged_cycles` | 0 | 0 | 10 |
| `comparator_run` | 14 | 0 | 0 |
| `final_error_ps` | -61.0 | -102.4 | 1.3 |
| wake run ended after the wake (us) | 1.19 | 1.59 | 1.59 |
| CPU of the bench (s) | 573 | 688 | 780 |

- Relock comes 47 reference cycles after the write at tt and slow, the earliest that the logic's latencies allow, since the loop's error stays inside the window from the first decision on. At fast ten flagged cycles delay it by ten.
- At tt VC_LOW is set for 14 cycles after the wake. The standby leaves VCTRL at 0.744 V, inside VC_LOW's hysteresis, whose trips the model bench of the same run put at 0.740 V falling and 0.744 V rising. The logic moves a band only after 64 such cycles.
- The droop is the same with the pump before the hold at tt and fast in development runs, so it comes from the loop's other blocks.

## Model agreement

After the transistor run the bench runs the sampled loop model (Loop model notes) through the same step. Every parameter of the model comes from block runs that the bench makes at its corner, in its own folder, with the measurement functions that the model bench calls. No figure of the closed-loop run feeds it.

| Parameter | Run | Function |
|---|---|---|
| Preset band's curve at 0.70, 0.74, 0.82, 0.91 and 0.95 V | the oscillator bench's probe and band staircase on the preset band alone, its windows and step sized as for the first group of a chain | `pllbench.osc.probe`, `pllbench.osc.band_group` |
| Ring at the preset | bias, ring, buffer and the divider's first cell held at the preset band and control voltage for 300 ns on 40 ps steps, read by a line through its rising edges from 100 to 300 ns | `pllbench.loop.held_frequency` |
| DC up and down currents at ICP = 3, pump and filter leakage | DC sweeps of bias, core, pump and filter at the preset band | `pllbench.pump.static` |
| Charge per cycle at ICP = 3 and reset delay | transient of bias, core, detector, pump and filter at the preset through a set of phase errors, the reset delay as the shorter of UP and DN at zero error | `pllbench.pump.charge_curve` |
| R_f, C1, C2 | fit to the filter's admittance in an .ac | `pllbench.model.measure_filter` |
| Current controller's pole | .ac from VCTRL to V_bias at the preset | `pllbench.model.controller_pole` |

The model bench measures leakage with the same sweeps, and the model of the step now carries it. The pump's share is the largest current into VCTRL with PUMP_EN low over 0.70 to 0.95 V, and the filter's is its current at 0.82 V. The step leaves out the comparators, the detector's window, the preset buffer and the divider's delay, none of which it uses. A divider delay of 0.94 ns, the slow corner's in the committed parameter sets, moves the model's overshoot at tt by 0.8 ps (offline, on the parameters of the tt run below).

### Ring at the preset

agree_peak compares the overshoot past the final error, and a ring that runs off 480 MHz at the preset adds a frequency step to the 1 ns phase step. We shifted the model's curve by 0.1 MHz either way on the parameters of each run below and ran the model's step again (Python only, no ngspice).

| Model's ring at the preset | tt | slow | fast |
|---|---|---|---|
| 0.1 MHz slow: overshoot (ps), agree_peak_pct | 122.7, 16.0 | 104.9, 27.5 | 122.7, 21.2 |
| 0.1 MHz fast: overshoot (ps), agree_peak_pct | 154.0, 5.5 | 143.4, 0.9 | 148.9, 4.4 |
| Overshoot per MHz at the preset (ps) | 156.5 | 192.5 | 130.9 |

The row therefore tests the ring's frequency at the preset to about 0.02%. The band staircase alone reads it well below that, 0.4 to 0.9% slow (table below), and with its curve unscaled the model's error does not cross its final value before the stop rule ends the run, at any corner. The bench therefore scales the staircase's curve by one factor so that it passes through the held run's point. The scale keeps the staircase's gain within 1% and sets the frequency at the preset to the held run's.

The model starts at the preset control voltage with its first feedback edge 1.000 ns after the reference edge, the step that the bench sets for the transistors from its release run. The pump already acts within that nanosecond, so the model's first error reads 998.3 ps at tt, and the transistors' reads 986.6 ps.

One model run as long as the transistor run gives `phase_errors.csv`. A second runs until the deck's own stop rule holds (the last 20 errors within 20 ps of their mean, checked every 4 cycles from cycle 40, at most 120), and both model figures come from it. The bench prints

- agree_peak_pct, the model's overshoot against the transistors'. The overshoot is the largest excursion past the final error after the error first crosses it, since the first cycles' 1 ns is set by the bench itself.
- agree_settle_pct, the model's settling time to 20 ps of the final error, held 20 cycles, against the transistors'.

Both are in % of the transistor figure. `phase_errors.csv` holds the model's error beside the transistors'.

### Figures

These come from development runs of `signoff sim signoff/pll.toml loop --corner tt` and `--corner slow`, started side by side at 18:12 UTC on 2026-12-25, and of `signoff sim signoff/pll.toml loop --corner fast`, started at 18:32 UTC, all on the extracted core, beside other jobs on the machine. The clean-clone sign-off run of commit 8440181 (started 18:55 UTC) printed the same band, preset, overshoot, settling and agreement figures. The run of 7d21d81 that the README names, with the pump's reference hold, put the transistors' overshoot at 143, 144 and 142 ps and their settling at 1.075, 1.300 and 0.925 us, agree_peak at 3.9, 16.7 and 4.6% and agree_settle at 9.3, 7.7 and 5.4%, and moved the model's overshoot by under 1 ps.

| Figure | tt | slow | fast |
|---|---|---|---|
| Band and preset control voltage (V) | 7, 0.7480 | 9, 0.8216 | 4, 0.8216 |
| Ring at the preset, held run (MHz) | 480.0078 | 480.0431 | 480.0184 |
| Band staircase at the preset, before scaling (MHz) | 477.0379 | 478.3026 | 475.9492 |
| Reference cycles until the run stopped, transistors and model | 64, 68 | 72, 68 | 60, 60 |
| Overshoot after the 1 ns step, transistors and model (ps) | 146.00, 138.04 | 144.72, 120.43 | 155.70, 135.42 |
| Settling to 20 ps, transistors and model (us) | 1.100, 1.175 | 1.300, 1.200 | 1.000, 0.975 |
| agree_peak_pct | 5.5 | 16.8 | 13.0 |
| agree_settle_pct | 6.8 | 7.7 | 2.5 |
| Leakage in the model (nA) | 0.087 | 0.884 | 0.321 |
| CPU of the held run, probe, staircase and pump sweeps (s) | 64.7 | 52.5 | 50.6 |
| CPU of the whole bench (s) | 1045 | 1070 | 750 |

Both rows hold their 20% at every corner. The new runs add 5 to 7% to the bench's CPU time, most of it the held run (28 to 38 s).

The model's overshoot is low at every corner, by 8 ps at tt and by 24 and 20 ps at slow and fast, and we have not fitted anything to close the gap. Two shares account for most of it.

- **The staircase's gain above 0.82 V.** At slow and fast the preset lies just above 0.82 V, and the staircase's segment from 0.82 to 0.91 V reads 221.3 MHz/V in band 9 at slow and 444.8 MHz/V in band 4 at fast. The preset's own runs of the same run read 202 and 418 MHz/V there, and held runs of band 9 at slow (development runs on the extracted core) read 208.0 MHz/V from 0.74 to 0.82 V and 203.5 from 0.82 to 0.91 V. A straight line of 203.5 MHz/V through the held point gives 131.0 ps at slow (agree_peak 9.5%), and one of 418 MHz/V gives 140.0 ps at fast (10.1%). Cycle by cycle the ring still rings after each of the staircase's control steps when its window opens 8 ns later (at slow after the step to 0.91 V, 496.9, 501.8, 496.4 and 495.3 MHz), which is the likely cause. We have not run the staircase with a longer wait. The model bench's band curves come from the same staircase with the same 8 ns wait, so its gain figures most likely carry the same slip.
- **The ring in the closed loop.** The rest, about 13 ps at slow, is what 0.07 MHz at the preset gives. The transistor loop at slow held at a mean VCTRL of 0.8212 V, where the held runs put the ring about 40 kHz below the 480 MHz that the loop keeps there. The ring in the closed loop therefore runs faster than a held ring at the same control voltage, and we have not traced why.

### Lock-point model

The bench's earlier model took as its curve a cubic through the three preset points and the lock point (the loop run's mean VCTRL over its last 20 feedback periods and the ring's mean frequency over them), carried no leakage and started from the transistor run's first measured error. On that model the clean-clone sign-off run of commit 1486cd5 (started 2026-12-24 at 16:38 UTC) gave these figures, on the extracted core, with the pump driven straight from the detector, the model on the pump's charge curve from Gear integration at reltol 1e-4, the model's run ended by the deck's stop rule, the transient decks on KLU (Solver below) and the preset's oscillator runs on the divider's first cell (Preset runs below).

| Figure | tt | slow | fast |
|---|---|---|---|
| Reference cycles until the run stopped, transistors and model | 64, 68 | 72, 72 | 60, 60 |
| Overshoot after the 1 ns step, transistors and model (ps) | 146.0, 134.1 | 144.7, 130.7 | 155.7, 135.8 |
| Settling to 20 ps, transistors and model (us) | 1.100, 1.175 | 1.300, 1.300 | 1.000, 0.975 |
| agree_peak_pct | 8.1 | 9.7 | 12.8 |
| agree_settle_pct | 6.8 | 0.0 | 2.5 |
| Static offset, the final error (ps) | -82.3 | -114.9 | -20.3 |
| Pump gain and controller pole in the model (uA, MHz) | 32.7, 246.8 | 36.4, 178.6 | 30.1, 289.3 |

The static offset is the error at which the pump's charge per cycle crosses zero. Its charge at zero error is 1.92 fC at tt, 3.54 at slow and 0.19 at fast in the pump bench of the same run, and the loop settles with the feedback edge early by that charge over the pump's slope. The earlier pump, whose switches never turned fully on near balance, sat at -23.4, -45.1 and -6.0 ps, with agree_settle at 26.3% at tt (sign-off run of 820794c, started 11:07 UTC). Those runs went for 120 cycles and gave the model the pump's DC currents.

The sections below, up to Agreement at slow, come from the sign-off run before, on the earlier V-to-I, whose bench took a parabola through the three preset points with no held run. That run gave these figures (schematic).

| Figure | tt | slow | fast |
|---|---|---|---|
| Overshoot after the 1 ns step, transistors and model (ps) | 240.6, 219.2 | 152.3, 172.6 | 108.3, 180.2 |
| Settling to 20 ps, transistors and model (us) | 2.125, 1.775 | 2.025, 2.075 | 1.300, 1.400 |
| agree_peak_pct | 8.9 | 13.3 | 66.4 |
| agree_settle_pct | 16.5 | 2.5 | 7.7 |
| Pump current and controller pole in the model (uA, MHz) | 20.6, 316.5 | 27.9, 269.9 | 16.6, 353.5 |

At fast the transistor loop overshoots little, and the model overshoots by 72 ps more, so agree_peak missed there. Two measured differences between the model's parameters and the transistor loop account for it, and both are present at every corner.

- **Ring frequency at the preset.** The parabola through the three preset points put the ring at 480.21 MHz at the preset control voltage at fast, where the transistor loop ran at 479.88 MHz. The loop therefore had to raise its C1 node by 0.23 mV to settle, while the model lowered it by 0.40 mV. The difference, 30 fC, is 1.8 ns of phase error summed over cycles, against 4.0 ns over the first nine cycles of the step, so the overshoot moves by about 160 ps per MHz of error at the preset.
- **Pump charge per cycle.** The model took the DC current with UP or DN held on, 16.6 uA at fast. In the transistor loop, and in a transient of detector and pump alone, the charge per cycle grows by 15 to 18 uA per unit of late error and by 22 to 24 uA per unit of early error, since a short DN pulse draws up to twice the DC current while it lasts.

At fast both raise the model's overshoot. At tt the parabola reads the ring 0.3 MHz slow, which lowers the model's overshoot and about cancels the pump's share, and at slow the parabola is right and the pump's share remains. The next section gives the trace and the attempts to correct the model.

An earlier run by hand at tt, on a revised ring core that was not taken (locked at band 9 and 0.791 V), gave 136.3 ps against 158.5 ps of overshoot and 2.075 us against 1.750 us of settling.

### Agreement at fast

We compared the stored run folders of the sign-off run's loop bench (schematic) cycle by cycle with the model on that run's parameters. The transistor waveform holds REF, FB, VCTRL and the supply current. We rebuilt the C1 node from VCTRL through the fitted R_f and C1, and it ends within 0.04 mV of VCTRL at every corner. The charge per cycle is then the change of C2 VCTRL + C1 V1 from 3 ns before one reference edge to 3 ns before the next. The ring's frequency per feedback period against the mean VCTRL over that period gives its frequency and gain at the preset over the run.

| Quantity at the preset | tt | slow | fast |
|---|---|---|---|
| Ring frequency, parabola through the preset points (MHz) | 480.37 | 480.08 | 480.21 |
| Ring frequency, fit over the transistor run (MHz) | 480.65 | 480.09 | 479.88 |
| Ring frequency, held run at the preset control voltage (MHz) | 480.65 | 480.09 | 479.87 |
| Gain, parabola and fit over the run (MHz/V) | 300, 300 | 139, 134 | 525, 527 |
| DC pump current, up and down (uA) | 20.5, 20.6 | 27.8, 27.8 | 16.6, 16.6 |
| Charge per unit error in the run, FB late and early (uA) | 19.3, 29.4 | 29.5, 41.4 | 15.3, 24.2 |
| Charge per unit error in the pump transient, FB late and early (uA) | 22.0, 28.8 | 32.3, 41.3 | 17.6, 21.7 |
| Charge at zero error in the pump transient (fC) | 0.12 | 0.17 | 0.11 |
| Decay of the ripple on VCTRL, run and filter fit (ns) | 29.7, 25.1 | 36.5, 31.0 | 23.6, 20.2 |
| Final error, transistors and model (ps) | -14.4, -1.8 | -33.3, -6.5 | -8.1, 0.1 |

The held runs and pump transients are development runs of the bench's new measurements on the sign-off run's netlist and corner models. In the charge per cycle from the run, C2 includes the extra capacitance on VCTRL described below.

In the transistor run at fast, the current into VCTRL dips by 7 to 9 uA for about 0.2 ns as the UP switch turns on and then settles near the DC value, while a DN pulse for a 0.1 ns early error peaks at 26 uA (33 uA for 0.2 ns in the pump transient). Both switches turning off return a positive spike. At the pump's inputs, UP less DN exceeds the error by 10 to 15 ps once the error passes 0.1 ns either way. At a 0.2 ns early error that gives 0.2 fC of the 1.0 fC that the pump transient carries beyond the DC current, and the rest comes from the pump's switching. We have not traced which node of the pump carries it.

The ripple on VCTRL decays 18% more slowly than the filter's own R_f C1 C2 / (C1 + C2), which puts 0.33 to 0.41 pF more on VCTRL than C2, from the pump, the comparators, the core's input and the wire.

We then ran the model with one of its quantities replaced by the one seen in the transistor run (model offline on the stored parameters of the sign-off run's loop bench, schematic).

| Model overshoot (ps) | tt | slow | fast |
|---|---|---|---|
| Transistors | 240.6 | 152.3 | 108.3 |
| Model as in the sign-off run | 219.2 | 172.6 | 180.2 |
| Ring frequency at the preset from the run | 282.0 | 177.2 | 126.7 |
| Gain at the preset from the run | 219.1 | 176.7 | 179.8 |
| Pump charge per unit error from the run | 190.6 | 142.3 | 161.8 |
| Both of the last two from the run | 244.9 | 145.7 | 111.1 |
| VCTRL's extra capacitance added to C2 | 226.2 | 178.0 | 186.2 |
| Controller pole halved | 219.6 | 173.0 | 180.6 |

The gain, the controller's pole and the extra capacitance move the overshoot by under 7 ps. The frequency at the preset and the pump's charge account for the rest. Since the overshoot follows the preset's frequency so closely, the held run is read over whole divider cycles. Read over 16 ns instead, as the preset runs are, held runs differed by up to 0.09 MHz, which is 14 ps of overshoot at fast.

We made three attempts, each on top of the one before, against the sign-off run's figures above. Each figure comes from the model offline on the stored parameters of the sign-off run's loop bench (schematic), with the quantities that the attempt changes taken from development runs of the bench's new measurements at that corner. The transistor figures are the sign-off run's.

| Attempt | Change | tt peak, settle (%) | slow peak, settle (%) | fast peak, settle (%) | Final error tt, slow, fast (ps) |
|---|---|---|---|---|---|
| 1 | a held run at the preset, and a cubic through the three points and the held one | 14.6, 14.1 | 16.4, 3.7 | 15.1, 0.0 | -2.4, -6.6, 0.2 |
| 2 | pump currents from the charge per cycle against error in the pump transient | 7.7, 14.1 | 8.8, 2.5 | 2.7, 3.8 | 73.2, 68.4, 53.2 |
| 3 | the charge at zero error added at each reset in the model | 11.0, 20.0 | 12.1, 9.9 | 5.0, 9.6 | -7.6, -10.5, -5.6 |

- Attempt 1 brings fast within the limit. The parabola had hidden the pump's share at tt, so tt moves from 8.9 to 14.6%.
- Attempt 2 alone, on the parabola, gives 25.8, 11.1 and 39.3% of overshoot, so it breaks tt. On top of attempt 1 it agrees best, but with two slopes the model's reset delay runs the two currents against each other for 0.23 to 0.27 ns, which adds -0.9 to -2.4 fC a cycle that the transistors do not have. The model's final error then has FB late where the transistors' has it early.
- Attempt 3 adds the measured charge at zero error as a charge at each reset, Q(e) = I_up (e + t_rst) - I_dn t_rst + Q_reset for FB late and the mirror for FB early, with Q_reset the zero-error charge less (I_up - I_dn) t_rst (1.8, 2.6 and 1.1 fC). The final errors then have the transistors' sign and size, and every figure is within 20%. Settling at tt sits at the limit, one cycle from missing it, because the transistors' tail decays more slowly, as it already did in the sign-off run.

We took attempt 1 alone. The agreement rows are there to test the model that judges the loop rows, and the model bench takes DC pump currents with no charge at the reset, so the step's model takes them too. Attempts 2 and 3 would make the step's model agree better than the model bench's own. The pump's charge per unit error stays 7 to 40% over its DC current at every corner, so the model bench's bandwidth figures may read low by up to that share, and the plan's targets list it. With attempt 1 the bench's own code prints the figures of its row when its transistor run is replaced by the stored waveform of the sign-off run (development runs at each corner, schematic).

### Agreement at slow

On the folded V-to-I agree_settle misses at slow, in development runs of the loop bench at each corner and in the sign-off run alike (schematic, the figures are the same). The transistors end at -60.2 ps and the model at -7.0 ps.

We read the stored slow run as under Agreement at fast.

- The ring follows the model. A fit of frequency against VCTRL over the run gives 227 MHz/V and 480.07 MHz at the preset, against 224 MHz/V and 480.06 MHz in the model. A first-order lag of 10 ns or more between VCTRL and the frequency makes that fit worse, so the ring adds no slow pole.
- The pump's charge per cycle rises 28.2 uA per unit of late error and 27.0 uA per unit of early error, close to its DC current of 27.8 uA. But a line through those points leaves 2.4 fC (late) and 1.8 fC (early) at zero error, and the final error says 1.6 fC at the end of the run. The detector's UP and DN pulses differ by 0.3 ps when REF and FB rise together, so the charge comes from the pump's switching.

We tried two changes to the step's model, offline on the stored run's parameters.

| Change | Model final error (ps) | agree_settle_pct | agree_peak_pct |
|---|---|---|---|
| none | -7.0 | 22.5 | 17.7 |
| pump currents scaled by 0.7, 0.8, 0.9 | -8.4 to -7.5 | 11.2, 15.7, 19.1 | 0.9, 6.7, 12.8 |
| pump currents scaled by 1.1 to 1.4 | -6.6 to -5.7 | 25.8 to 33.7 | 21.6 to 27.9 |
| a constant source of 40 to 90 nA into the filter | -43.3 to -88.6 | 21.3 to 22.5 | 15.0 to 11.7 |

- A pump 10 to 30% weaker brings settling within 20%, but the run's charge per unit error is within 3% of the DC current, so scaling is no fix.
- A source of 72 nA, which is 1.8 fC a cycle, puts the model within 10 ps of the transistors from cycle 18 to 92. After that the transistors rise from -77 to -57 ps while the model moves only to -71 ps, so the pump's extra charge falls over the run. The model then ends 12 ps below the transistors and still settles 0.475 us early.

The model's parameters allow only a leakage that discharges the filter, so the source was set in the offline script alone.

We then measured the charge per cycle against phase error in transients of bias, core (band 8), detector and pump at slow, with VCTRL held at the preset (development runs, schematic). The charge settles within two cycles and stays within 0.001 fC for 100 cycles, and no pump node drifts. So the charge is a fixed curve of the error, and the extra charge of the loop run is the gap between that curve and the model's straight line.

| Error (ps) | -400 | -200 | -120 | -60 | -30 | 0 | +60 | +200 | +400 |
|---|---|---|---|---|---|---|---|---|---|
| charge, REF and FB from kit inverters (fC) | -13.85 | -5.82 | -2.53 | -0.74 | -0.13 | +0.08 | +0.69 | +5.54 | +12.96 |
| charge, the loop bench's REF and FB edges (fC) | -12.38 | -4.12 | -1.27 | -0.20 | -0.02 | +0.60 | +2.20 | +7.28 | +14.37 |
| the model's line, 27.8 uA (fC) | -11.12 | -5.56 | -3.34 | -1.67 | -0.83 | 0 | +1.67 | +5.56 | +11.12 |

Each run's error lies within 14 ps of its column, and the kit inverters' value at 0 is interpolated between runs at -12 and +3 ps.

- Near balance the pump's output switches never turn fully on within the reset pulse, so the curve is flat there (the pump's notes, Not met). It crosses zero near -36 ps with the bench's edges, and the loop creeps toward that point at the low gain near balance. That is why the transistors' error still rises at the end of the run.
- The bench's REF comes from a 100 ps source through 200 ohm, and the detector's input inverter answers it 15 ps sooner than the divider's slower FB edge. This moves the curve, not its shape.
- A sampled loop with the fitted filter, 224 MHz/V and the curve measured with the bench's edges ends at -56.8 ps, against -60.2 ps for the transistors and -5.5 ps with the 27.8 uA line (a development script, with no controller pole or comparators).

As a third attempt we drove each output switch gate from a NAND2 of UP or DN and the code's enable in place of the pass gates and parks, in a copy of the pump (development runs, schematic, slow). The switches then turn fully on, the gain near balance rises to 43 to 46 uA and the script's loop ends at -2.8 ps. But during the reset overlap the fully switched DN branch carries 36 to 38 uA and the UP branch 30 to 33 uA, which leaves -0.91 fC at zero error, and the current spikes on VCTRL grow to about 60 uA. We did not run the transistor loop with it, so it is not taken. The pump's gate drive and its up/down balance during the overlap are the next step, and with them the model needs the measured curve in place of the DC currents.

None of the three attempts is taken, and agree_settle stays listed with the figure at slow.

The behavioural loop in `bench/behavioural/loop.spice` closes the same loop on ideal blocks with the first-cut filter. In a run of that deck at ratio 12 it settled within 20 ps after 65 reference cycles, which set the 120 cycles of the transistor run. It is a development aid only.

## Run length

We timed the bench before and after the changes above in development runs on one copy of the schematics as committed at d1b14a8, each with one ngspice thread, on a machine that three other workers shared. The figures below come from those runs and from the schematic, not from the extracted core.

| Run | CPU (s) | Wall (min) | Loop cycles | settle_us | final_error_ps | agree_peak_pct | agree_settle_pct |
|---|---|---|---|---|---|---|---|
| tt, bench before the changes | 1976 | 33.1 | 120 | 2.350 | -18.8 | 8.5 | 34.0 |
| tt, this bench | 935 | 15.6 | 56 | 0.900 | -72.7 | 18.6 | 0.0 |
| slow, this bench | 864 | 14.4 | 48 | 0.700 | -119.6 | 28.3 | 3.6 |

- In the run before at tt, the oscillator runs took 53 and 67 s, the release run 121 s, the loop run 1675 s and the held run 57 s, with 13 s for the rest of the model's measurements. In this bench the oscillator runs took 18 and 37 s, the release run 75 s, the loop run 744 s and the model's measurements 61 s, 56 s of them the charge curve. The bench's fixed part fell from 311 to 191 s.
- A loop that creeps less than about 1 ps a cycle holds within 20 ps over 20 cycles long before it reaches its balance, and the watch stops it there. On this copy the loop creeps at tt and slow, since near balance the pump's charge grows slowly with the error (Agreement at slow). At tt the run that ran 120 cycles still moved from -72 ps at cycle 56 to -19 ps, and its settling time was 2.35 us. The bench now reports settling to the error at which the loop holds, and the model's run ends by the same rule (Design failures, Settling against where a run ends). The wider loop should settle within 1 to 1.5 us and creep less.
- The model in this bench takes the pump's measured charge curve, so the agreement figures above do not compare with the run before.

### Time step

We ran the bench at tt with the loop's time step limit at 80 ps in place of 40 ps. The ring then runs 0.38% faster than in the 40 ps runs that set the preset. The release run put the first feedback edge 0.66 ns later, the loop locked at 0.7660 V against 0.7605 V, and over the 80 cycles both runs share the phase errors differ by up to 357 ps (development runs at tt, schematic). The step stays at 40 ps, and we did not run 60 ps or the slow corner, since the error of the trapezoidal rule in the ring's frequency falls only with the square of the step.

A later pair of development runs at tt on the extracted core set both the preset's and the loop's step to 60 and to 80 ps. The preset band read 0.17 and 0.40% slower than at 40 ps, and the 60 ps run took 1049 s of CPU against 1184 s for the 40 ps bench beside fewer other jobs. It settled at 1.075 us with -85.1 ps of final error against 1.100 us and -80.4 ps, and its model, still on the rule of that time that ran the model on to 120 cycles, settled at 1.425 us. We stopped the 80 ps run before its end. The saving did not justify the step, so it stays at 40 ps.

At 40 ps, the run of this bench and the run before differ by up to 19 ps (7.4 ps rms) over their 56 common cycles, because the watch's breakpoints and the shorter release run change the time steps. Below about 10 ps, a cycle's error is therefore not repeatable from one run to the next.

### Solver

The loop bench's decks moved from Sparse 1.3 to KLU. We compare the sign-off run of 9a2f924 on Sparse with the sign-off run of 74204cd on KLU, whose loop decks differ in the solver option alone, and with a development run of `signoff sim signoff/pll.toml loop --corner tt` on KLU (started 08:20 UTC on 2026-12-24, beside one other bench), which printed the same figures as that sign-off run at tt.

| Figure | tt, Sparse | tt, KLU | slow, Sparse | slow, KLU | fast, Sparse | fast, KLU |
|---|---|---|---|---|---|---|
| band, control voltage at lock (V) | 7, 0.748 | 7, 0.748 | 9, 0.821 | 9, 0.821 | 4, 0.822 | 4, 0.822 |
| reference cycles until the run stopped | 64 | 64 | 72 | 72 | 60 | 60 |
| settling, transistors (us) | 1.100 | 1.050 | 1.300 | 1.300 | 0.925 | 0.950 |
| overshoot, transistors (ps) | 134 | 142 | 143 | 143 | 129 | 142 |
| final phase error (ps) | -80.4 | -80.6 | -115.0 | -115.0 | -31.1 | -28.9 |
| settling, model (us) | 1.175 | 1.175 | 1.300 | 1.300 | 0.975 | 0.975 |

The development run took 739 s of CPU and 12.3 minutes, against 1188 s and 21.5 minutes for the same bench on Sparse in an earlier development run beside more jobs. The transistor run's overshoot moves by up to 13 ps and its settling by one or two reference cycles, the size of the run-to-run scatter that a changed time-step history gives (Time step above). The model's figures, fed from the same bench's short runs, hardly move. agree_peak and agree_settle stay within their 20% at every corner (README, Results).

### Preset runs

The preset's oscillator runs now drive the divider's first cell in place of the whole divider, as the oscillator bench does (VCO core notes, Divider load). The loop run and the release run keep the whole divider. We compare the sign-off run of 74204cd with the sign-off run of 1486cd5, whose loop decks differ in this alone.

| Figure | tt, whole divider | tt, first cell | slow, whole divider | slow, first cell | fast, whole divider | fast, first cell |
|---|---|---|---|---|---|---|
| settling, transistors (us) | 1.050 | 1.100 | 1.300 | 1.300 | 0.950 | 1.000 |
| overshoot, transistors (ps) | 142 | 146 | 143 | 145 | 142 | 156 |
| final phase error (ps) | -80.6 | -82.3 | -115.0 | -114.9 | -28.9 | -20.3 |
| agree_peak_pct | 7.2 | 8.1 | 9.0 | 9.7 | 10.4 | 12.8 |

At tt the preset moved from 0.7479 to 0.7480 V. Every loop figure moved within the run-to-run scatter of a changed time-step history (Time step above), except the final error at fast, which moved by 8.6 ps and which we did not trace. In a development run at tt, beside three other benches, the two band runs took 13 and 22 s by their files' times.

## Design failures

- **Double simulation.** The first decks had both a `.tran` line and `run` in their control block. In batch mode ngspice then simulates twice, as two data summaries in one log of the divider bench showed. The benches now give the analysis inside the control block only.
- **No operating point with the divider running.** With DIV_RSTB high at time zero the oscillator deck had no operating point (tt, gmin and source stepping both failed). The ring sits at its balanced point, the buffer gives the divider a mid-level clock and the dynamic latches have no consistent state. The divider is now held in reset until the ring runs.
- **Ring start.** At its operating point with RING_EN high the ring stays balanced. RING_EN is high for the operating point and is pulsed low for 1 ns at 1 ns, as the ring's own bench does.
- **Preset 2.3% off.** The first loop run at tt (schematic, run by hand) started 2.3% fast (24.43 ns feedback period against 25 ns) and the phase error peaked at 2.4 ns before the loop settled at 0.735 V against a preset of 0.764 V. The preset runs measured the first step 15 ns after the ring started, while the controllers were still settling, and read the band low. The first step is now held 110 ns and each later step 40 ns.
- **Detector size.** The first detector timed its phase window and flag sampling with inverter chains and had 270 MOS devices, over a third of the loop. The first tt loop run (schematic, run by hand) took 39 minutes at 26 ms a step. The detector now times them with rppd and MIM delays and has 78 devices.
- **First feedback edge.** The first divider reset left FB low, so the first FB edge came one input cycle after release, about 22 ns ahead of the next reference edge. The divider now resets into the state just after an FB edge, and the first FB edge comes N input edges after release.
- **Model against transistors, first comparison.** With straight segments between the preset points, the model's overshoot was 148 ps against 228 ps and its settling 1.65 us against 2.35 us (tt, schematic, loop bench run by hand and the model offline on its measured parameters). The preset's straight-line interpolation had put the ring 0.6 MHz (0.12%) above 480 MHz at the preset, as a fit of FB frequency against VCTRL over the run showed, so the transistor loop met a frequency step besides the 1 ns. The chord also gave 282 MHz/V above the preset against 298 MHz/V from that fit. A parabola through the three points gives 480.4 MHz and 298 MHz/V there. The overshoots then agreed within 1%, and the settling times still differed by 25%, since the transistor tail decays more slowly and carries about 10 ps of cycle-to-cycle noise about its -15 ps offset.
- **Settling against where a run ends.** The loop's final error still creeps by about 1 ps a cycle when the watch stops it, so the settling time, judged against the mean of the last 20 errors, depends on where a run ends. The model ran as many cycles as the transistor run and, if it had not settled within them, 120. In a clean-clone CI run of afdd022 (started 22:36 UTC on 2026-12-23, stopped by hand in its fault phase) the model had not settled within the transistor run's 64 cycles at tt, so it ran 120 and settled at 1.425 us against the transistors' 1.100 us (agree_settle 29.5%). At cycle 64 its error was -69 ps against the transistors' -65 ps, and both still crept toward the static offset. The model's run now ends by the deck's stop rule. On that run's stored parameters and errors the model then stops after 68, 72 and 60 cycles at tt, slow and fast, against the transistors' 64, 72 and 60, and agree_settle becomes 6.8, 0.0 and 5.4% (recomputed offline, model only).
