# Detector, pump and filter

## Design

### Detector

The detector is the nine-NAND tristate circuit with a delayed reset. Each side has an input gate, a two-NAND latch and a three-input output gate, and a four-input NAND sees both latches. Its output passes a NAND with DIV_RSTB, an rppd of about 10 kohm into the gates of a driver, and the driver before it clears both sides, so both outputs rise fully before the reset clears them. DIV_RSTB = 0 holds the reset on, which keeps UP and DN low. The latches act only on rising edges, so FB, which the divider holds high through its reset, starts a cycle with its first rising edge after release.

- REF and FB are inverted at the input, so rising edges count. Both inverters carry the same load.
- The reset delay is the reset loop (four-input NAND, divider NAND, RC, driver and output gate) less the set path (latch to output gate). Two weak inverters of 0.3/0.5 um in each set path cancel most of the loop's gate delay, so the RC carries most of the reset delay and the gates' spread over the corners largely drops out.
- The driver after the RC has a high threshold (NMOS 1 um, PMOS 6 um) and the output gates have 2 um pull-ups. Both narrowed the spread of the reset delay further.
- Each side's output gate drives a strong inverter (NMOS 2 um, PMOS 4 um). That node feeds an inverter (2/3 um) for the complement and an always-on transmission gate (1/2 um) of the same delay for the true output, so each of the four pump switch gates has its own driver and swings rail to rail within the pulse.

### Phase window and flags

A pulse longer than the window plus the reset delay sets the flag of its side. PH_LATE reads the UP pulse (FB late) and PH_EARLY the DN pulse (FB early).

- While an output is high, its output gate's node turns on a 1 um PMOS from VDD into an rppd of about 17 kohm and a 75 fF MIM. When the pulse ends the switch opens and the window node holds its peak, so the decision rests on the whole pulse and no longer on how fast the threshold inverter (1/1 um) follows it.
- The flag latch (a transmission gate, an output inverter and a weak keeper) opens when the reset fires and closes 0.47 ns (fast) to 0.91 ns (slow_cold) after the reset ends. The opening edge comes straight from the divider NAND through an NMOS. The closing edge passes a PMOS, an rppd of about 5 kohm and a 75 fF MIM, and two inverters give the latch its two gate signals. By the time it closes, the window node has stopped and the threshold inverter has settled at every corner.
- After the latch has closed, a weak stack of two 0.5/0.5 um NMOS (on the closed latch and on the idle output gate) empties the window node for the next cycle. It is weak so that it cannot pull the node down while the latch is still closing.
- DIV_RSTB = 0 opens both latches and empties both window nodes through an NMOS, so both flags read 0 in reset.

PH_LATE and PH_EARLY therefore change once a cycle, between the reset and the end of the latch's hold, and report the cycle that this reset closed. After a 1.5 ns late cycle PH_LATE rises 0.56 ns (fast) to 1.37 ns (slow_cold) after the FB edge. The logic reads the flags at the next reference edge. These times come from window runs of the detector into switch gates, as in the development bench, with the latch enable probed.

The detector has 106 MOS devices, four rppd and three cap_cmim.

### Pump

The pump steers a cascoded PMOS source and an NMOS sink between VCTRL and a dummy node. A two-stage buffer holds the dummy node at VCTRL.

- IBAND_CP enters a diode PMOS of 160/4 um through a transmission gate. Every source unit is the same device on the diode's gate line, so one unit carries I(IBAND_CP). The line carries all eight units, the replica and the cascode bias's unit, about 80 pF.
- Branches of 1, 1, 2 and 4 units are switched by ICP0 to ICP2 and PRESET at their PMOS cascodes of 8/0.2 um a unit, which gives k = ICP + 1 with no series switch in the 0.19 V of headroom. The mirror gates stay on the line, so no gate of 640 um2 a unit is switched and the line sees no charge sharing when a branch turns on. The units' drains carry about 0.65 pF, and without the cascode that node followed VCTRL through a pulse and kept back part of the charge.
- The cascode gate comes from a diode of a sixteenth of a unit cascode's W/L fed by a copy of the cascode bias diode, one unit, which leaves each unit about 4 kT/q of drain voltage.
- The sink copies a replica source unit whose drain sits behind a replica cascode, a replica switch and a PMOS level shift of 192/0.5 um. Its NMOS reference is a 5/8 um device under a 40/1 um cascode, and every sink branch has its own cascode at the same current density, so the bottom devices see the same drain voltage whatever k is. The sink's mirror gates stay on the reference, and each branch turns off at an NMOS switch of 2 um a unit between its mirror and its cascode, which drops about 5 mV at 15 uA a unit. A switch of the same density, always on, sits in the reference.
- While neither PRESET nor PUMP_EN is high, the pump holds its reference. A transmission gate parts the diode from IBAND_CP, whose current stops with the ring, and IBAND_CP runs into a quarter-size diode of its own, so that the core's output stays saturated while the ring starts and does not pull on the line when the pump takes the band current back. A keeper, an NMOS copy of the cascode bias diode, sinks one unit from the diode in the band current's place. The keeper's gate follows the cascode bias while the pump tracks and holds on 2 pF through standby, so the diode keeps the gate line, the sink reference and both cascode biases at their values. The keeper's own gate current drains the 2 pF slowly, 21 pA at tt, 9 pA at ss and 125 C and 0.15 nA at ff and 125 C (operating points of the keeper's gate at 0.55 V, 2026-12-26), so a long standby or a disabled loop ends with the reference off, and a DC analysis finds the keeper off.
- The diode reaches the gate line through a 0.5/5 um PMOS of about 400 kohm. From a cold start the band current alone would take microseconds to charge the line, so while PRESET is high a PMOS of 4/0.5 um, on once the diode's drain sits a threshold below the line, pulls the line down with up to 40 uA from IBIAS_CP, and an NMOS diode from the drain lifts the line when the band current falls.
- The switch gates take UP, UPB, DN and DNB straight from the detector. The source switches are PMOS of 12/0.13 um, which drop 15 mV at 50 uA. The sink switches are NMOS of 4/0.13 um with their source on the sink cascodes' drain. With the gate at VDD that node sits one Vgs below VDD, 0.5 to 0.7 V, which leaves the cascodes saturated, and the switch itself runs as a second cascode, so the node does not follow VCTRL while the switch is on.
- PRESET = 1 turns every source branch off at its cascode and every sink branch at its switch. The steering switches then keep toggling with the detector through the search but carry no current. In standby the branches stay on and run into the dummy node, since DIV_RSTB = 0 holds UP and DN low, so no unit changes state when the pump wakes.
- The buffer is an NMOS pair of 40/1 um with a wide PMOS mirror (10 uA tail), a PMOS output stage with a 20 uA sink, and 0.55 pF Miller compensation with a 4 kohm rppd. A MIM of 2 pF on the dummy node holds it within 10 to 20 mV while one side pumps alone for 1 ns. The buffer stays on while the pump is parked, so the open switches see no voltage across them.
- In preset, the buffer's input moves from VCTRL to VMID, its feedback from the dummy node to VCTRL, and a 5/0.13 um PMOS joins the dummy node to VCTRL.
- Each comparator is an NMOS pair of 20/1 um with a mirror load, a second PMOS stage at the load's current density and an inverter. A small switched current into the first stage gives 3.5 to 5.5 mV of hysteresis.

The pump has 129 MOS devices, one rppd and three cap_cmim.

### Filter

The filter's elements, their values and how they were chosen are in the model notes (Loop filter).

## Ports

| Port | Block | Direction | Notes |
|---|---|---|---|
| REF, FB | pfd | input | rising edges count |
| DIV_RSTB | pfd | input | 0 holds UP and DN low |
| UP, UPB, DN, DNB | pfd to charge_pump | output | full CMOS |
| PH_EARLY, PH_LATE | pfd | output | change once a cycle, at most 1.4 ns after the later edge |
| ICP0 to ICP2 | charge_pump | input | k = ICP + 1 |
| PUMP_EN | charge_pump | input | 1 ends the hold of the pump's reference; with PRESET also 0, the reference holds |
| PRESET | charge_pump | input | 1 drives VCTRL to VMID and turns every branch off |
| IBAND_CP | charge_pump | current in | diode PMOS of 160/4 um to VDD through a transmission gate, node 0.34 to 0.45 V below VDD, open while the reference holds |
| IBIAS_CP | charge_pump | current in | 10 uA into a diode NMOS of 4/4 um, node at 0.41 to 0.48 V |
| VMID, VREF_LOW, VREF_HIGH | charge_pump | voltage in | gate loads only |
| VCTRL | charge_pump, loop_filter | analog | |
| VC_LOW, VC_HIGH | charge_pump | output | full CMOS |

The buffer and comparators draw their current at all times. Outside PRESET the source and the sink each carry k unit currents all the time, since the idle ones run into the dummy node, and this holds through standby, where the keeper, the diode, the replica and the two cascode biases add four units.


## Benches

### Sign-off bench

`python3 -m pllbench.pump` is the command bench `pump`. It runs four kinds of simulation at its corner, one after another.

1. One oscillator run (bias, vco_core, vco_buffer and the divider's running first cell, as in the oscillator bench) holds bands 0 and 11 at 0.78 and 0.86 V for 35 ns each. The band DAC is linear, so the band for 480 MHz, its gain and the control voltage for 480 MHz in it are interpolated by band code. This gain is the one the spur uses. Band 11 is the upper point because band 15 gives no divider output at ff, 1.14 V and 125 C.
2. One transient of detector, pump and filter as in the loop. The real bias and vco_core supply IBAND_CP in the band from step 1, and VCTRL carries the core's V-to-I as its load. REF and FB come from kit inverters with 15 fF each, and every other net has the analog top's wire load. Both filter nodes start at the control voltage from step 1. Four lock cycles come first, then one cycle each at 0, +1.5, -0.5, -1.5 and +0.5 ns (FB minus REF).
3. Two DC runs of bias, core and pump with VCTRL held by a source, swept from 0.70 to 0.95 V in 10 mV steps and read in 50 mV steps. The first, at 1.14 V, gives the up and down currents at ICP codes 2, 3 and 4. The second, at the corner's supply, gives the leakage into VCTRL with PUMP_EN = 0, and the up current at code 3 against IBAND_CP at 0.82 V.
4. The charge per cycle against phase error, `charge_curve`, at code 3 in the band and at the control voltage of step 1 (below).

We set the static phase offset to zero in the lock cycles. FB and REF come from identical kit inverters with identical loads, driven by sources whose edges coincide, so FB rises with REF. The pump's mismatch and its charge at zero error then leave a small net charge each cycle. The spur takes the component at 40 MHz of VCTRL over lock cycles 3 and 4, after removing the straight line between the ends of that window, and gives the first sideband of the resulting frequency modulation, 20 log10(K a1 / 2 f_ref).

| Figure | Meaning |
|---|---|
| `spur_dbc` | reference spur at the oscillator output, from the VCTRL ripple and the gain of step 1 |
| `ripple_uv` | peak amplitude of the 40 MHz component of VCTRL in lock |
| `gain_mhz_per_v`, `band`, `vctrl_v` | the setting for 480 MHz from step 1 |
| `reset_delay_ps`, `reset_delay_long_ps` | shorter and longer of the UP and DN pulses at the last lock edge |
| `skew_ps` | spread of the rising edges, or of the falling edges, of UP, inverted UPB, DN and inverted DNB, whichever is larger |
| `flag_late`, `flag_early` | 1 when the 1.5 ns case sets the flag of its side and not the other |
| `flag_false` | flags set in the cycles at 0 and +-0.5 ns, lock cycles included |
| `mismatch_pct` | largest of (I_up - I_dn) over their mean at 1.14 V, over the three codes and 0.70 to 0.95 V |
| `up_ua` | mean up current at code 3 and 1.14 V |
| `leak_na` | parked pump leakage with UP and DN low, as DIV_RSTB = 0 holds them in standby, worst over 0.70 to 0.95 V |
| `leak_high_na` | the same with UP and DN high, which a running detector gives for one reset pulse a cycle |
| `filter_leak_na` | filter leakage at the corner's supply and temperature |
| `ratio_pct` | up current at code 3 over 4 I(IBAND_CP), at 0.82 V |
| `slope_min_pct`, `slope_max_pct` | least and greatest slope of the charge per cycle between neighbouring errors from 20 ps to 1 ns on each side, over the DC current of that side (up for FB late, down for FB early) |
| `turn_on_ps` | 10 to 90% turn-on of the pump's current, the slower of up (FB 1 ns late) and down (FB 1 ns early) |
| `charge_zero_fc` | charge per cycle at zero error |

The flags are read 1 ns before the reference edge that follows their cycle. The transients use Gear integration with trtol = 1, reltol = 1e-4 and a 1 ns step limit.

- With the trapezoidal rule, trtol = 1 and the default reltol, which held the pulse widths within 1 ps of a run with 20 ps steps, each cycle's charge lay up to 0.19 fC from a run with reltol = 1e-4, abstol = 1e-14 and chgtol = 1e-16. The slopes of the 30 ps steps from 20 to 50 ps moved by 10% (late side) and 6% (early side) against that run, so the slope rows could not be read to their 5%. Gear and the trapezoidal rule agree within 0.01 fC at the tight tolerances.
- Gear at reltol = 1e-4 holds every cycle within 0.03 fC of that run and takes half the time of the trapezoidal run (107 against 219 s for the model bench's 14 charge cycles at tt). The trapezoidal rule's ringing held the idle stretches between pulses near 100 ps steps, which Gear does not.

These comparisons ran the model bench's charge deck at tt (band 8 at the point nearest VMID, extracted core) with only the options changed.

Both transients then moved from the Sparse 1.3 solver to KLU. We ran `signoff sim signoff/pll.toml pump --corner tt` on the extracted core twice, with only the solver changed and both beside other jobs. KLU took 213 s of CPU against 256 s.

| Figure at tt | Sparse 1.3 | KLU |
|---|---|---|
| `vctrl_v` (V) | 0.786211 | 0.786198 |
| `gain_mhz_per_v` | 283.30 | 283.25 |
| `ripple_uv` | 247.03 | 247.38 |
| `spur_dbc` | -61.162 | -61.151 |
| `skew_ps` | 26.295 | 26.297 |
| `slope_min_pct` | 96.034 | 96.021 |
| `turn_on_ps` | 38.08 | 37.52 |
| `charge_zero_fc` | 1.9194 | 1.9195 |

Only the turn-on time, read from one edge, moves by more than 0.2%.

### Charge per cycle

`pllbench.pump.charge_curve(vdd, folder, code, band, vctrl)` runs the transient of step 2 at the given code, band and control voltage, with RING_EN high from the operating point, so the ring rests balanced and the run is short. A 0 V source between the pump's output and VCTRL reads the pump's current. Three lock cycles at zero error come first, then one cycle each at 0, +-20, +-50, +-100, +-300 ps and +-1 ns of error (FB minus REF). A cycle's charge is the integral of that current from 3 ns before its reference edge to 3 ns before the next, which holds the filter's state without its corner values. The DC up and down currents come from operating points of bias, core and pump with VCTRL held at the same voltage and UP or DN held on. The call returns `errors_s`, `charge_c`, `up_a` and `down_a` as plain floats, with the two turn-on times and the reset delay of the zero-error cycle.

### Model measurement

`pllbench.pump.measure(vdd, folder, icp_codes)` serves the model bench at the caller's corner. One DC run at `vdd` sweeps every given ICP code up and down in each of the 16 bands, the parked leakage and the comparators up and down in 0.5 mV steps. The current sweeps step VCTRL by 10 mV and keep the six control points, because after a step of 50 mV Newton's iteration fails and ngspice falls back on gmin stepping from scratch. One transient as in step 2 above gives one cycle at each error of 0.5 to 1.5 ns in 0.2 ns steps on each side, then a zero-error cycle for the reset delay. `charge_curve` then runs at the first given code in band 8 at the sweep point nearest VMID. It returns plain floats and lists.

| Key | Content |
|---|---|
| `vctrl_points_v` | 0.70 to 0.95 V in 50 mV steps |
| `up_a`, `down_a` | {code: [[current at each point] for band 0 to 15]} |
| `iband_a` | [[IBAND_CP current at each point] for band 0 to 15], from the up sweeps of the first code |
| `pump_leakage_a`, `filter_leakage_a` | parked pump leakage with UP and DN low (worst over the range) and filter leakage at 0.82 V |
| `window_late_s`, `window_early_s`, `window_s` | midpoint between the largest error that sets no flag and the smallest that sets one, each side and their mean |
| `reset_delay_s` | shorter of the UP and DN pulses at zero error |
| `vc_low_falling_v`, `vc_low_rising_v`, `vc_high_rising_v`, `vc_high_falling_v` | comparator trips, by sweep direction |
| `vmid_v` | VMID from the bias block |
| `charge_errors_s`, `charge_c` | the charge curve |
| `charge_code`, `charge_band`, `charge_vctrl_v` | its setting |
| `charge_up_a`, `charge_down_a` | the DC currents at that setting |
| `origins` | the run behind each value, for the parameter file |

It fails when a flag sets on the wrong side, when the flag of a side does not step once from clear to set across the errors, or when a run prints less than it should.

### Pump after a wake

`pllbench.wake.pump_after_wake(folder, vdd, band, vctrl)` serves the model bench at the 480 MHz setting. Two transients of bias, core and pump, with VCTRL held by a source that reads the pump's current, start from the operating point with the pump running and one side held on. At 5 ns RING_EN and PUMP_EN fall and the held side turns off, as DIV_RSTB = 0 holds UP and DN low in standby. After 100 us RING_EN rises on a reference edge, and PUMP_EN and the held side rise nine reference cycles later, as the logic raises them. The call returns each side's mean current in 25 ns windows over the microsecond after PUMP_EN, in % of its current at the operating point. The runs use Gear, since the trapezoidal rule rings on the current of the source that holds VCTRL, and steps of up to 200 ns through the standby. The model takes these shares for the first cycles after a wake (model notes, Cycle model), and the rows wake_pump_min and wake_pump_max judge the least and the greatest. In the sign-off run that the README names they span 96.6 to 102.8% at tt, 94.2 to 100.8% at slow and 98.5 to 105.7% at fast. The down side at slow dips to its least about 150 ns after PUMP_EN and recovers over the microsecond.

## Results

Every figure below comes from a development run on the schematics with estimated wire loads, made in a work tree where the ring core and the loop filter were being revised beside this work, so the band, gain and current rows follow the core that each run found. The crossing is that of `pllbench/spice.py`.

### Sign-off bench

tt is `signoff sim signoff/pll.toml pump --corner tt --schematic` (3.2 minutes), the others `SIGNOFF_CORNER=<corner> python3 -m pllbench.pump` (slow 2.3, fast 3.1 and slow_cold 3.6 minutes), two at a time beside other work. The tt and slow_cold runs printed `turn_on_ps` from the first 10% crossing after the cycle began, which a gate's feedthrough could reach ahead of the turn-on (132.5 and 140.3 ps). The row below is the final `turn_on_time`, the last 10% crossing before the first 90% crossing, applied to the stored waveforms of the same runs. The fast run printed the final function's figure for the slower side, and its up figure comes from its stored waveform.

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| Band and control voltage for 480 MHz (V) | 6, 0.805 | 8, 0.865 | 4, 0.775 | 10, 0.807 |
| Oscillator gain (MHz/V) | 320 | 216 | 438 | 256 |
| Ripple at 40 MHz in lock (uV) | 286 | 548 | 144 | 515 |
| `spur_dbc` | -58.8 | -56.6 | -62.1 | -55.7 |
| `reset_delay_ps` / `reset_delay_long_ps` | 264 / 271 | 305 / 318 | 232 / 236 | 328 / 334 |
| `turn_on_ps`, up and down (ps) | 13.8, 39.6 | 18.4, 54.0 | 6.2, 34.5 | 6.4, 43.2 |
| `skew_ps` | 26.7 | 38.4 | 18.6 | 30.3 |
| `flag_late`, `flag_early`, `flag_false` | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 |
| `mismatch_pct` | 0.80 | 1.83 | 0.60 | 0.67 |
| `up_ua` | 31.2 | 34.1 | 29.0 | 35.4 |
| `leak_na` / `leak_high_na` | 0.087 / 4.83 | 0.884 / 63.3 | 0.323 / 0.963 | 0.022 / 0.074 |
| `ratio_pct` | 98.7 | 99.2 | 98.2 | 97.7 |
| `slope_min_pct` / `slope_max_pct` | 90.5 / 108.8 | 79.2 / 115.3 | 88.0 / 123.2 | 90.4 / 155.2 |
| `charge_zero_fc` | 1.62 | 3.33 | 0.82 | 3.03 |

The reset delay is at least 5.6 times the slower switch's turn-on at every corner and at slow_cold. The filter's leakage reads 4 fA at every corner, which is the 1e15 ohm shunt that the static run puts on each node, since the kit's MIM and rppd models carry no DC path.

The charge curves behind the slope rows, in fC, at code 3 in the band above, with the DC currents of the held operating points:

| Error (ps) | -1000 | -300 | -100 | -50 | -20 | 0 | +20 | +50 | +100 | +300 | +1000 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt (31.6 uA up, 31.6 uA down) | -27.83 | -7.74 | -1.76 | -0.04 | 0.95 | 1.62 | 2.53 | 3.40 | 4.90 | 10.61 | 30.83 |
| slow (34.9, 35.0) | -26.32 | -6.90 | -0.67 | 1.23 | 2.44 | 3.33 | 4.49 | 5.36 | 7.19 | 13.12 | 32.93 |
| fast (29.1, 29.2) | -25.75 | -7.59 | -2.21 | -0.92 | 0.15 | 0.82 | 1.39 | 2.19 | 3.58 | 9.06 | 27.41 |
| slow_cold (35.1, 34.9) | -30.02 | -7.23 | -0.92 | 0.76 | 2.38 | 3.03 | 4.36 | 5.37 | 7.00 | 13.71 | 36.34 |

The curve is close to linear through zero, but its slope sits 5 to 20% under the DC current over most of the range, and the first early step at slow_cold and fast runs 23 to 55% over it. The zero-error charge of 1 to 3 fC sets the ripple and the spur. In the loop it is a static phase offset of about -50 ps (tt) to -95 ps (slow).

At the least current, `charge_curve` at slow_cold in band 0 at 0.70 V and code 0 (a development run on the schematic, 31 s) gave 2.31 uA up and down. The switches turned on in 45 (up) and 72 ps (down) against a reset delay of 329 ps. Near balance the zero-error charge of -0.43 fC and its spread from cycle to cycle outweigh the 0.05 fC that 20 ps of error adds, so the slopes there run from 9 to 197%. From 300 ps to 1 ns they are 94.5% (late) and 86.5% (early).

### Model measurement

`pllbench.pump.measure(1.2, folder, [3, 2, 4])` with `SIGNOFF_CORNER` unset (tt), by hand beside other runs, took 6.3 minutes with the current sweeps in 50 mV steps. With code 3 alone and `SIGNOFF_CORNER=tt`, beside one other simulation, it took 3.2 minutes in 50 mV steps and 2.2 minutes in 10 mV steps, and every value the two runs returned agreed within 0.002%. Of the 2.2 minutes the static run takes 46 s, about one second a sweep for the gmin stepping at its start, and the window and charge transients 44 and 38 s. Both code 3 runs repeat the table below. The call was not run at slow or fast.

| Figure at tt | Value |
|---|---|
| IBAND_CP at 0.70 and 0.95 V, bands 0, 8 and 15 (uA) | 3.34 and 4.84, 8.71 and 10.2, 13.4 and 14.9 |
| Up current at code 3, same points (uA) | 13.2 and 19.1, 34.4 and 40.2, 53.0 and 58.4 |
| Down current at code 3, same points (uA) | 13.2 and 19.2, 34.4 and 40.3, 52.8 and 58.5 |
| Window, each side (ns) | 1.0 |
| Reset delay (ps) | 273 |
| VC_LOW trips falling and rising, VC_HIGH trips rising and falling (V) | 0.7398, 0.7442, 0.9102, 0.9062 |
| Parked leakage (nA) | 0.087 |
| Charge curve, code 3, band 8, 0.80 V, -1 ns to +1 ns as in the table above (fC) | -31.95, -8.86, -1.74, 0.25, 1.37, 2.14, 3.20, 4.23, 5.98, 12.68, 36.33 |
| DC up and down currents at that setting (uA) | 36.79, 36.80 |

The window steps by 0.2 ns, so its figure is good to 0.1 ns.

### Pump DAC fault

`tests/faults/pump_dac_bits.patch` swaps the DAC bits ICP0 and ICP2 at their enable gates, so the accepted code 3 switches seven units in place of four. The fault is aimed at bandwidth_high, so that a slip in a block is seen to reach a row of the model through the pump current and charge curve that the model bench measures. Its fault phase reruns the model bench at every corner. pump_ratio stays a row of the pump bench.

In a development run of `signoff sim signoff/pll.toml model --corner tt,slow,fast -j 3` on a patched copy of the project, started 2026-12-25 18:01 UTC on the extracted core, the model bench caught it at every corner.

| Figure with the fault | tt | slow | fast |
|---|---|---|---|
| greatest bandwidth (MHz, at most 3) | 4.03 | 4.14 | 4.46 |
| least bandwidth (MHz) | 2.22 | 2.00 | 2.45 |
| least phase margin (deg) | 64.7 | 62.6 | 64.9 |
| ngspice CPU time of the bench (s) | 473 | 422 | 512 |

### Parked pump

Only PRESET parks the pump. In the band search PRESET also holds VCTRL through the buffer, so the toggling switches do not move it there. Outside PRESET the pump delivers on the detector's pulses whatever PUMP_EN is, which happens in the two cycles between PRESET falling and PUMP_EN rising as TRACK starts, and in the cycle between DIV_RSTB and PUMP_EN on a wake. The detector misses the reference edge on which it is released and the first feedback edge comes about 25 ns later, so at most the first cycle's error is pumped one cycle early. The model starts pumping with PUMP_EN.

### Other blocks of the pump

The comparators are unchanged. Their trip offsets of 1.5 mV or less and hysteresis of 3.0 to 5.5 mV come from the development bench of the earlier pump, which this change removes. With the 2 pF on the dummy node, the preset from an empty filter reaches VMID within 10 mV in 153 ns at slow and is 8.0 mV low 0.3 us after PRESET (a development run of that bench's preset transient, on the schematic, before it was removed).

## Not met

- In the sign-off run that the README names, with the pump bench on Gear at reltol 1e-4 and KLU (Benches), the least slope is 96.0% at tt, 91.9 at slow and 95.1 at fast, and the greatest 117.5, 134.2 and 107.9%, with 1.86, 3.38 and 0.16 fC at zero error. The least slope holds at tt and fast. The run of 8440181, before the reference hold, gave 96.0, 92.2 and 95.3% and 117.7, 134.0 and 108.2%. The figures in the results table and in the attempts below come from the trapezoidal rule at the default reltol, whose error of up to 0.19 fC a cycle moved the 30 ps steps' slopes by 6 to 10% in the comparison under Benches. We have not rerun the attempts with the tighter integration.
- The charge slope misses 95 to 105% at every corner in the development runs (sign-off bench above). From 300 ps to 1 ns both sides deliver 89.5 to 93.4% of their DC current at tt and slow_cold, with the buffer as it stands and with one that holds the dummy node (attempt 5 below), so the dummy node does not cause that shortfall, and we have not yet found what does. The steps next to zero carry the rest. While the down side pumps alone, the up side's current runs into the dummy node, which the buffer's class-A output cannot hold, and the source's switch node carries that error back into VCTRL at the next turn-on. An output stage that sinks 80 uA brought the greatest slope down at tt and slow_cold but left single cycles 0.4 fC off, which a 30 ps step turns into 40% of slope. At the top of the range the source stack has no headroom left for its cascode, so part of the units' drain capacitance follows VCTRL again.
- The zero-error charge in the development runs was 1.6 (tt) to 3.3 fC (slow). The up switch turns on within 6 to 18 ps and the down switch within 34 to 54 ps, and the 12 um up switches inject more charge from their gates than the 4 um switches did.
- The skew of UP, UPB, DN and DNB is 18.6 to 38.4 ps against the plan's 20 ps, since the 12 um source switches load UP and UPB three times as much as the sink switches load DN and DNB.
- The static runs with PUMP_EN = 0 and PRESET = 0 find the DC state of the hold, with the keeper off, since no DC analysis keeps its charge. With UP and DN both high there, 167 nA flows from VCTRL at slow into the sink through the closed NMOS switch (6.4 nA at tt, 5.3 nA at fast, the sign-off run). No running loop holds that state: in standby DIV_RSTB = 0 holds both switches open, where the pump leaks 0.884 nA at slow, and outside PRESET and standby the pump is on. The wake bench's standby run gives the droop of VCTRL through 100 us of standby with the pump's reference held, 4.1, 2.6 and 10.5 mV at tt, slow and fast, the same at tt and fast in development runs of the pump before the hold.
- The sign-off bench was not run at fast_hot_low, ss_bcs and ff_wcs.

## Open points

- From power-up the keeper is off and the reference starts from the band current, with the 40 uA pull-down during PRESET. Development runs of bias, core and pump on the netlist of 7d21d81 (extracted core, RING_EN and PRESET rising together from the operating point with every enable low, PRESET falling 2.4 us later and PUMP_EN 50 ns after that, as after the logic's search) gave the times below. The reference is ready long before the logic's PUMP_EN but not within the wake's 225 ns. At the enable the pump runs high, since the branches unparked at PRESET's fall pull the gate line down by 8 to 12 mV and NREF up by 25 to 41 mV. The model's lock after a search takes the DC current. No bench runs the cold start on transistors (`signoff/pending`, pump_cold_start).

| Figure | tt | slow | fast |
|---|---|---|---|
| NREF, NCAS, PCAS within 2% of their values before the enable, after RING_EN (ns) | 390, 351, 348 | 580, 555, 558 | 649, 654, 543 |
| first 25 ns after PUMP_EN over the DC current, down and up (%) | 117.2, 124.6 | 117.7, 118.0 | 121.0, 119.2 |
| within 5% of the DC current after PUMP_EN, down and up (ns) | 275, 425 | 250, 475 | 275, 400 |

- When PRESET rises, the buffer's input gates share their charge with VMID. From an empty filter, VMID falls to 0.23 V and takes about 120 ns to return within 10 mV through the ladder of the bias block. The preset times above include this.

## Design failures

- **Pump, wake from standby, development runs on 2026-12-26 (extracted core, N = 12, code 3, band for 480 MHz).** The sink reference NREF and the source cascode bias PCAS fed each other: the replica that sets NREF passed a cascode whose gate was PCAS, and PCAS took its current from a copy of NREF. With the band current off in standby both decayed, to 0.047 V and 0.983 V at tt after 100 us, and after the wake only subthreshold current brought them back. Neither side's current returned within 1.2 us of the wake at tt, and the wake bench's closed loop at tt flagged 63 cycles and found no lock within 2.5 us.
- Same runs, attempt 1. PCAS from a copy of the cascode bias diode, which the band current alone sets. The down current reached 90% of its DC value only 0.65 us after PUMP_EN at tt. The band current had to recharge the diode's gate line and the cascode bias's gates from nothing, and PUMP_EN joined the parked units' gates to the line, which lifted it by 0.14 V.
- Same runs, attempt 2. Source branches parked at their cascodes with every unit's gate on the line, and the line held on its own capacitance behind a switch through standby. The PMOS gates' tunnelling current into about 80 pF, 4 nA at tt, 17 nA at ff and -40 C and 50 nA at ff and 125 C (operating points with the line held by a source), would move the line by 21 mV in 100 us at fast, and each park and unpark of the source units moved it by 5 to 7 mV as their drains left and re-entered saturation, so the current came back at 123% at tt.
- Same runs, attempt 3, taken. The keeper regulates the diode through standby and only PRESET parks the branches (Design). A first keeper had a 0.15/10 um NMOS to bleed its hold, which leaked 0.16 nA at ss and 125 C and 3.9 nA at ff and 125 C and took the current after a wake down to 95.1% at slow, so it was removed. Without the quarter-size diode on IBAND_CP, the core's output collapsed while the ring started and pulled the line down at the handover, and the current after a wake reached 110.6% at fast. Before those two changes the wake bench's closed loop relocked in 1.175 us at tt and slow and 1.425 us at fast.

- Pump, tt, DC sweep of VCTRL. The first buffer had 10/1 um loads and its pair lost its drain voltage above 0.9 V (tail at 0.63 V, diode drain at 0.69 V), so the dummy node was 6.5 mV low at 0.95 V and 23 mV low at 1.0 V. Wider loads (40/1 um) and pair lowered both gate-source voltages and brought the error under 1.1 mV.
- Pump, tt, preset transient from an empty filter. With 1 pF compensation, a 160/1 um output device and feedback from the dummy node, VCTRL did not move for 70 ns while the first stage slewed, and it settled 15 mV low from the drop across the preset switch. Feedback from VCTRL in preset, an 80/0.5 um output device and 0.55 pF brought VCTRL within 10 mV in 135 ns, 3.6 mV low at 0.3 us.
- Pump, slow, DC sweep. The wide-swing reference cascode had 14 mV across it and sat in triode, so the sink ran 2% above the replica and mismatch reached -3.7% at 0.95 V. Per-branch cascodes at the reference's density, a longer bottom device (L = 8 um) and a lower cascode gate fixed it.
- Pump, slow, parked sweep. With PUMP_EN = 0 and UP = DN = 1, 98 nA leaked into VCTRL from the idle sources through the closed switches, and with both low the PMOS drain junctions on VCTRL gave 1.6 nA. The switch gates are now held by PUMP_EN, the buffer stays on so the open switches see no voltage, and the preset switch and transmission gates on VCTRL are smaller with VCTRL on the inner drain strip (0.71 nA).
- Pump, slow, comparator sweep. A five-transistor comparator with an inverter tripped 74 mV below VREF_HIGH, since its output cannot fall below the tail node, which sits near the inverter's threshold at 0.9 V inputs. A second stage at the load's current density puts the trip within 0.5 mV of the reference at the three corners and within 1.3 mV at fast hot.
- Detector, fast, window run. The first latch clear was three short inverters, 50 ps wide at fast, and did not flip the latch, so PH_LATE stuck at 1. At slow the 21-stage window let a 1.5 ns early error set the latch for only 50 ps, too short to flip it. Clear inverters of 0.5 um length and a 19-stage window classify every case at all three corners.
- Detector, fast, window run. With a window flop clocked by the delayed pulse and a flag flop on the reference edge delayed by 2 ns, a feedback 0.5 ns late after a 1.5 ns early cycle left PH_EARLY at 1, because a late DN pulse reaches the end of its window after the sample. The latch that is cleared after each sample replaced the window flop.
- Pump, slow process at 1.14 V and -40 C, DC sweep. With 80/2 um source units the replica drain rose to 1.01 V and mismatch reached 4.1% at 0.70 V. Source units of 160/4 um, a wider level shift and 1 um sink cascodes brought it to 1.97%.
- Bench, tt. Five detectors in one transient took 8 minutes, and 50 ps steps added 25 ps to the pulse widths. The bench now runs a loaded detector for two cycles at 20 ps and an unloaded one through the window cases at 50 ps.
- Bench, slow process at 1.14 V and -40 C. The operating point of the loaded detector run failed (timestep too small in the transient operating point). A shunt of 1e15 ohm on every node (option rshunt) lets it converge and adds a femtoampere a volt.
- Bench, slow. Unequal wire loads on REF and FB (15 and 12 fF) showed as 13 ps between UP and DN. That is a phase offset of the inputs, not skew, so the bench gives both inputs 15 fF.
- Loop, transistor level. The first closed-loop run at tt (schematic, timed in the loop notes) was slow, and the detector held 264 of the loop's MOS devices, mostly in the 19-inverter window lines and the 14-inverter sampling line. RC windows of rppd and MIM read by one inverter, and a flag latch opened by the reset itself, cut it to 78 devices and the pump bench at typical from 52 s to 25 to 35 s.
- Detector, tt, edge run. The smallest MIM (75 fF) on the output of the four-input NAND made the reset delay 611 ps, since the gate cannot drive it. The reset now takes an rppd into the gates of its driver.
- Detector, tt, window run. The flag latch is open only while the reset is on, about 250 ps. With a window RC of 2.25 ns, a pulse 1.5 ns late left the threshold inverter's output at 0.57 V and the latch node at 0.76 V when the latch closed, so no flag set. An RC of about 1.7 ns fixed typical, but at slow an inverter with its threshold near half the supply still had not crossed in time. A threshold inverter of 1 um NMOS and 0.5 um PMOS classifies every case at the three corners.
- Detector, slow process at 1.14 V and -40 C, window run. A keeper of 0.3/1 um held PH_LATE at 1 after the 1.5 ns late cycle, because the threshold inverter's weak PMOS could not flip the latch within the reset. A 0.3/3 um keeper fixed that, but the 1.5 ns cases still set no flag there.
- Detector, slow process at 1.14 V and -40 C, window run of the development bench. With the flag latch open only during the reset, a 1.5 ns late error took the threshold inverter's output to 0.4 V and the latch node to 0.36 V by the time the latch closed, about 80 ps after UP fell, and the node then drifted back to 0.59 V. The threshold inverter switched at 0.58 V there while its input was still rising. The window node now holds its peak and the latch stays open about 0.5 ns past the reset, which classifies every case at the three corners and four crossings.
- Detector, reset delay, edge runs into switch gates. Two inverters of 0.5/1 um in the set path with a 15 kohm reset RC gave 267 ps at fast and 409 ps at slow and cold. The driver after the RC switched late on the slow ramp when cold, and a longer RC only widened the spread (386 to 562 ps at 29 kohm with four inverters).
- Detector, reset delay, same runs. Six inverters in the set path left a 15 ps UP pulse at ss, 1.14 V, 125 C with bcs passives, close to a dead zone, since the set path there was nearly as slow as the reset loop. Four inverters of 0.5/1 um with 2 um output-gate pull-ups and a driver of 1/4 um gave 206 to 293 ps. At an 11 kohm RC the pull-ups alone took fast and slow cold from 213 and 299 ps to 165 and 200 ps.
- Detector, reset delay, edge runs into the pump. Once the UP inverter's NMOS was widened for skew, four inverters gave 203 ps at ss_bcs and 307 ps at slow_cold. A 1/6 um driver and two weaker inverters of 0.3/0.5 um gave 211 to 284 ps in the sign-off bench.
- Detector, slow, sign-off bench. The 2 um output-gate pull-ups pass the end of the pulse straight through UPB's transmission gate, so UPB rose 36 ps before UP fell. An UP inverter NMOS of 1.5 um and a gate PMOS of 0.8 um brought the skew to 9 ps.
- Detector, window. A 2 um window charge switch loaded the output gate's node enough to pull the reset delay at ss_bcs to 192 ps, so the switch stayed at 1 um. A threshold inverter of 0.5/1.5 um set no flag at 1.5 ns at slow and slow cold, since it switched above the held peak of 0.63 V. The 1/1 um inverter sits between.
- Pump, slow process at 1.14 V and -40 C, band 15, DC run of the sign-off bench. The down current collapsed at 0.70 V (29.4 against 40.5 uA at code 4) because the sink's PMOS output switch saturates. Sink switches of 8 um with 4 um gate loads on the up side to keep the detector's outputs matched gave 3.0% at worst and 0.88 nA of leakage at slow, but the heavier load cut the reset delay to 179 ps at ss_bcs and raised the skew to 20.3 ps there. We kept the 4 um switches, so the collapse stands as not met.
- Bench, tt. With the core in the transient and 20 ps steps, eleven cycles took 245 s at 16 ms a step. A 100 ps step limit shortened the pulses by 20 ps. trtol = 1 with a 1 ns limit took 60 s and stayed within 1 ps of the 20 ps run.
- Bench, tt, static run of the model measurement. Sweeps in 50 mV steps fell back on gmin stepping 57 times in 40 analyses, at the start of each and again within many. One sweep of an index that set VCTRL and the logic inputs through B-sources, with ramps between states, still fell back 55 times in 71 s, and within ngspice's tolerance VCTRL lagged its source by one 0.5 mV step along the comparator ramps. Nodesets from an operating point and the option `noopiter` changed nothing. Steps of 10 mV cut the static run from 76 to 46 s.
- Bench, fast_hot_low. ngspice wrote the last time point of the oscillator run twice, and the shared table reader refused the file. The bench drops a row whose time repeats the one before exactly and checks the rest as before.
- Bench, fast_hot_low. The gain run first used band 15, which gave no divider clock at 0.78 V. The upper band is now 11, which still stops at 0.86 V there.
- Bench, tt, comparator sweeps. The shared table reader refuses a scale that falls, so the falling sweep is turned over before it is read.
- Pump, charge per cycle, development runs of `charge_curve` at code 3 (tt in band 9 at 0.825 V, slow_cold in band 15 at 0.95 V, schematic, on the core of that hour). The pump before this change, with its switch gates behind transmission gates and a PMOS sink switch, gave slopes of 89 to 139% (tt) and 88 to 174% (slow_cold).
- Same runs, attempt 1. NMOS sink switches and all four switch gates on the detector's outputs gave a sink that turned on in 20 ps, but slopes of 80 to 147% (tt) and 80 to 158% (slow_cold) and -7.0 and -9.2 fC at zero error. UPB came from the detector's 0.4/0.8 um transmission gate and reached only 0.16 V within the pulse, so the up switch never turned fully on. A probe of the switch currents showed the up current sagging from 44 to 33 uA through a 1 ns pulse while VCTRL rose by 17 mV. The source units' drains carry 0.65 pF (an AC run at tt with the units parked), which followed VCTRL through the switch's 1 kohm.
- Same runs, attempt 2. Output stages of their own for each switch gate brought the up switch's turn-on to 9 to 15 ps and the zero-error charge to +3.0 and +4.3 fC, but the slopes fell to 68 to 105% and 59 to 113%.
- Same runs, attempt 3. A cascode on every source branch and 12 um source switches gave 76 to 110% and 50 to 117%. A 1 ns early pulse then lifted the dummy node from 0.83 to 0.97 V, since the buffer's class-A output sinks only 20 uA, and the up switch returned that step into VCTRL through the switch node at its next turn-on, 95 uA for about 100 ps.
- Same runs, attempt 4, taken. 2 pF on the dummy node gave 87 to 109% at tt. A further 2.4 pF of Miller capacitance slowed the buffer so far that the preset reached VMID only after 431 ns (tt) and 453 ns (slow), and it was dropped.
- Pump, charge per cycle, attempt 5, in a copy of the pump. The buffer's output stage sank 80 uA (NMOS 32/4 um from IBIAS_CP, PMOS 320/0.5 um at the load's current density), above the largest pump current. In development runs of the sign-off bench on the schematic (tt 2.5 and slow_cold 2.8 minutes, same bands and control voltages as the results above) the slopes were 89.1 to 105.5% at tt and 75.1 to 141.5% at slow_cold. `charge_curve` at the same settings on the pump as it stands, in the same hour, gave 90.5 to 108.8% and 90.4 to 155.2%, the figures of the results table. Over the early steps from -20 to -100 ps the copy delivered 100% of the DC current at slow_cold against 118%, but its -50 ps cycle sat about 0.4 fC low, which made its two neighbouring steps 141.5 and 75.1%. From 300 ps to 1 ns both versions gave 89.5 to 93.4% on each side at both corners. Mismatch (0.80 and 0.67%), ratio (98.7 and 97.7%), leakage and flags were unchanged. A preset transient from an empty filter at slow (bias, core, pump and filter, band 8, PUMP_EN = 0, on the schematic) reached VMID within 10 mV after 136 ns against 153 ns, and 2.3 mV low at 0.3 us against 8.0 mV, but overshot VMID by 57 mV against 7 mV. The least slope fell at both corners and no row was met, so it was not taken.
- Pump, slow_cold, band 15, DC runs at 1.14 V. With the ring's new pump copy a unit carries up to 12.7 uA, and the level shift of 24/1 um put the replica drain at 1.06 V, so the replica unit kept 77 mV and the sink ran 9.0 to 11.6% low. Level shifts of 96/1 um and 192/0.5 um gave 2.1 to 3.2% and 0.7 to 2.4%, and with the replica cascode of attempt 3 the mismatch was 1.2 to 1.8% in that band and within 2% at tt, slow and fast.
- Bench, charge per cycle, development runs of `charge_curve` at code 3 on the schematic (tt in band 6 at 0.83 V, slow_cold in band 10 at 0.90 V). With the cycles 25 ns apart, the slope from 300 ps to 1 ns read 89.5 to 93.4% on both sides. The sense source sits between the pump and VCTRL, so the charge that the pump leaves on its own capacitance on VCTRL (comparator and buffer inputs, switch drains) is not counted until the filter's ripple has decayed, and R_f C2 is about 20 ns. The charge runs now space their edges four periods apart, which gave 91.6 to 111.1% at tt and 88.5 to 156.5% at slow_cold, with 1.47 and 2.44 fC at zero error. The short segments near balance still miss. A correction that read the pump's side capacitance from the current in each cycle's idle part (593 fF at tt) gave 104 to 122% at tt, above the spaced run, so we did not take it.
