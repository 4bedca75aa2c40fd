# Detector, pump and filter

## Design

### Detector

The detector is the nine-NAND tristate circuit with a delayed reset. Each side has an input gate, a two-NAND latch and a three-input output gate, and a four-input NAND sees both latches. Its output passes a NAND with DIV_RSTB, an rppd of about 10 kohm into the gates of a driver, and the driver before it clears both sides, so both outputs rise fully before the reset clears them. DIV_RSTB = 0 holds the reset on, which keeps UP and DN low. The latches act only on rising edges, so FB, which the divider holds high through its reset, starts a cycle with its first rising edge after release.

- REF and FB are inverted at the input, so rising edges count. Both inverters carry the same load.
- The reset delay is the reset loop (four-input NAND, divider NAND, RC, driver and output gate) less the set path (latch to output gate). Two weak inverters of 0.3/0.5 um in each set path cancel most of the loop's gate delay, so the RC carries most of the reset delay and the gates' spread over the corners largely drops out.
- The driver after the RC has a high threshold (NMOS 1 um, PMOS 6 um) and the output gates have 2 um pull-ups. Both narrowed the spread of the reset delay further.
- UP comes from an inverter (NMOS 1.5 um, PMOS 2 um) and UPB from an always-on transmission gate (0.4/0.8 um) on the same node. The wider NMOS and the narrower gate keep the falling edge of UP within a few ps of the rising edge of UPB.

### Phase window and flags

A pulse longer than the window plus the reset delay sets the flag of its side. PH_LATE reads the UP pulse (FB late) and PH_EARLY the DN pulse (FB early).

- While an output is high, its output gate's node turns on a 1 um PMOS from VDD into an rppd of about 17 kohm and a 75 fF MIM. When the pulse ends the switch opens and the window node holds its peak, so the decision rests on the whole pulse and no longer on how fast the threshold inverter (1/1 um) follows it.
- The flag latch (a transmission gate, an output inverter and a weak keeper) opens when the reset fires and closes 0.47 ns (fast) to 0.91 ns (slow_cold) after the reset ends. The opening edge comes straight from the divider NAND through an NMOS. The closing edge passes a PMOS, an rppd of about 5 kohm and a 75 fF MIM, and two inverters give the latch its two gate signals. By the time it closes, the window node has stopped and the threshold inverter has settled at every corner.
- After the latch has closed, a weak stack of two 0.5/0.5 um NMOS (on the closed latch and on the idle output gate) empties the window node for the next cycle. It is weak so that it cannot pull the node down while the latch is still closing.
- DIV_RSTB = 0 opens both latches and empties both window nodes through an NMOS, so both flags read 0 in reset.

PH_LATE and PH_EARLY therefore change once a cycle, between the reset and the end of the latch's hold, and report the cycle that this reset closed. After a 1.5 ns late cycle PH_LATE rises 0.56 ns (fast) to 1.37 ns (slow_cold) after the FB edge. The logic reads the flags at the next reference edge. These times come from window runs of the detector into switch gates, as in the development bench, with the latch enable probed.

The detector has 102 MOS devices, four rppd and three cap_cmim.

### Pump

The pump steers a PMOS source and an NMOS sink between VCTRL and a dummy node. A two-stage buffer holds the dummy node at VCTRL.

- IBAND_CP enters a diode PMOS of 160/4 um. Every source unit is the same device, so one unit carries I(IBAND_CP). Branches of 1, 1, 2 and 4 units are switched at their gates by PUMP_EN and ICP0 to ICP2, which gives k = ICP + 1 with no series switch in the 0.19 V of headroom.
- The sink copies a replica source unit whose drain sits behind a switch of the output size and a PMOS level shift, at 0.86 to 0.97 V over the corners. Its NMOS reference is a 5/8 um device under a 40/1 um cascode, and every sink branch has its own cascode at the same current density, so the bottom devices see the same drain voltage whatever k is.
- All four steering switches are PMOS of 4/0.13 um, because an NMOS gate at 1.14 V has too little drive at 0.95 V. Each switch gate passes a transmission gate, and PUMP_EN = 0 holds the output switches open and the dummy switches closed, so both idle sources face the dummy node.
- The buffer is an NMOS pair of 40/1 um with a wide PMOS mirror (10 uA tail), a PMOS output stage with a 20 uA sink, and 0.55 pF Miller compensation with a 4 kohm rppd. It stays on while the pump is parked, so the open switches see no voltage across them.
- In preset, the buffer's input moves from VCTRL to VMID, its feedback from the dummy node to VCTRL, and a 5/0.13 um PMOS joins the dummy node to VCTRL.
- Each comparator is an NMOS pair of 20/1 um with a mirror load, a second PMOS stage at the load's current density and an inverter. A small switched current into the first stage gives 3.5 to 5.5 mV of hysteresis.

### Filter

| Element | Device | Value at typical |
|---|---|---|
| R_f | rppd, w = 1 um, l = 50.3 um | 13.0 kohm (14.5 at slow, 11.5 at fast) |
| C1 | seven cap_cmim of 69.7 x 69.7 um in parallel | 51.1 pF |
| C2 | one cap_cmim of 36.5 x 36.5 um | 2.0 pF |

The total MIM area is 0.035 mm2. C1 changes in steps of 7.3 pF by the number of units, and R_f by its length at about 260 ohm per um.

## Ports

| Port | Block | Direction | Notes |
|---|---|---|---|
| REF, FB | pfd | input | rising edges count |
| DIV_RSTB | pfd | input | 0 holds UP and DN low |
| UP, UPB, DN, DNB | pfd to charge_pump | output | full CMOS |
| PH_EARLY, PH_LATE | pfd | output | change once a cycle, at most 1.4 ns after the later edge |
| ICP0 to ICP2 | charge_pump | input | k = ICP + 1 |
| PUMP_EN | charge_pump | input | 0 parks both sources and opens VCTRL |
| PRESET | charge_pump | input | 1 drives VCTRL to VMID |
| IBAND_CP | charge_pump | current in | diode PMOS of 160/4 um to VDD, node 0.34 to 0.45 V below VDD |
| IBIAS_CP | charge_pump | current in | 10 uA into a diode NMOS of 4/4 um, node at 0.41 to 0.48 V |
| VMID, VREF_LOW, VREF_HIGH | charge_pump | voltage in | gate loads only |
| VCTRL | charge_pump, loop_filter | analog | |
| VC_LOW, VC_HIGH | charge_pump | output | full CMOS |

The buffer and comparators draw their current at all times, parked or not. While the pump is enabled, the source and the sink each carry k unit currents all the time, since the idle ones run into the dummy node.


## Benches

### Sign-off bench

`python3 -m pllbench.pump` is the command bench `pump`. It runs three kinds of simulation at its corner, one after another.

1. One oscillator run (bias, vco_core, vco_buffer and a running divider at ratio 12) holds bands 0 and 11 at 0.78 and 0.86 V for 35 ns each. The band DAC is linear, so the band for 480 MHz, its gain and the control voltage for 480 MHz in it are interpolated by band code. This gain is the one the spur uses. Band 11 is the upper point because band 15 gives no divider output at ff, 1.14 V and 125 C.
2. One transient of detector, pump and filter as in the loop. The real bias and vco_core supply IBAND_CP in the band from step 1, and VCTRL carries the core's V-to-I as its load. REF and FB come from kit inverters with 15 fF each, and every other net has the analog top's wire load. Both filter nodes start at the control voltage from step 1. Four lock cycles come first, then one cycle each at 0, +1.5, -0.5, -1.5 and +0.5 ns (FB minus REF).
3. Two DC runs of bias, core and pump with VCTRL held by a source, at 0.70 to 0.95 V in 50 mV steps. The first, at 1.14 V, gives the up and down currents at ICP codes 2, 3 and 4. The second, at the corner's supply, gives the leakage into VCTRL with PUMP_EN = 0, UP and DN both low and both high.

We set the static phase offset to zero in the lock cycles. FB and REF come from identical kit inverters with identical loads, driven by sources whose edges coincide, so FB rises with REF. The pump's mismatch then leaves a small net charge each cycle. The spur takes the component at 40 MHz of VCTRL over lock cycles 3 and 4, after removing the straight line between the ends of that window, and gives the first sideband of the resulting frequency modulation, 20 log10(K a1 / 2 f_ref).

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
| `leak_na`, `filter_leak_na` | parked pump and filter leakage at the corner's supply and temperature |

The flags are read 1 ns before the reference edge that follows their cycle. The transient uses trtol = 1 with a 1 ns step limit, which holds the pulse widths within 1 ps of a run with 20 ps steps.

### Model measurement

`pllbench.pump.measure(vdd, folder, icp_codes)` serves the model bench at the caller's corner. One DC run at `vdd` in band 8 sweeps every given ICP code, the parked leakage, the comparators up and down in 0.5 mV steps and the band current of all 16 bands. One transient as in step 2 above gives one cycle at each error of 0.5 to 1.5 ns in 0.2 ns steps on each side, then a zero-error cycle for the reset delay. It returns plain floats and lists.

| Key | Content |
|---|---|
| `vctrl_points_v` | 0.70 to 0.95 V in 50 mV steps |
| `up_a`, `down_a` | currents at each point, keyed by ICP code |
| `band`, `band_current_a` | the band of the sweeps (8) and its IBAND_CP current |
| `band_scale` | IBAND_CP of each band 0 to 15 over that of band 8 |
| `pump_leakage_a`, `filter_leakage_a` | parked pump leakage (worst over the range) and filter leakage at 0.82 V |
| `window_late_s`, `window_early_s`, `window_s` | midpoint between the largest error that sets no flag and the smallest that sets one, each side and their mean |
| `reset_delay_s` | shorter of the UP and DN pulses at zero error |
| `vc_low_falling_v`, `vc_low_rising_v`, `vc_high_rising_v`, `vc_high_falling_v` | comparator trips, by sweep direction |
| `vmid_v` | VMID from the bias block |
| `origins` | the run behind each value, for the parameter file |

It fails when a flag sets on the wrong side, when the flag of a side does not step once from clear to set across the errors, or when a run prints less than it should.

### Development bench

`python3 -m pllbench.bench_pump` runs the detector into the pump and into switch gates, and the pump on its own, with an NMOS mirror of 5 uA standing in for the band current. It adds the buffer tracking, the comparator offsets and the preset transient. It is a design aid only.

## Results

The development figures in these notes were made by hand while the bias block and the ring core were being revised in the work tree, so some of them rest on blocks that were not taken. The pump bench's figures on the blocks of this landing are the sign-off run's, in the README, and those at the crossings are in the crossings notes.

### Sign-off bench

`SIGNOFF_CORNER=<corner> python3 -m pllbench.pump`, run by hand on the schematics with estimated wire loads, one corner at a time beside other work, at 2.0 to 2.7 minutes a corner. The bias block and the core were being changed in the same work tree, so the band, gain and current rows follow the versions those runs found. The four crossings are those of `pllbench/spice.py`.

| Figure | tt | slow | fast | slow_cold | fast_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| Band and control voltage for 480 MHz (V) | 9, 0.825 | 11, 0.842 | 6, 0.843 | 15, 0.950 | failed | 5, 0.792 | 14, 0.791 |
| Oscillator gain (MHz/V) | 250 | 247 | 299 | 205 | | 317 | 173 |
| Ripple at 40 MHz in lock (uV) | 33.5 | 29.8 | 40.4 | 55.8 | | 25.4 | 41.6 |
| `spur_dbc` | -79.6 | -80.7 | -76.4 | -76.9 | | -79.9 | -80.9 |
| `reset_delay_ps` / `reset_delay_long_ps` | 234 / 235 | 259 / 261 | 211 / 212 | 284 / 285 | | 211 / 214 | 249 / 250 |
| `skew_ps` | 8.6 | 9.2 | 6.4 | 10.4 | | 9.9 | 8.6 |
| `flag_late`, `flag_early`, `flag_false` | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | 1, 1, 0 | | 1, 1, 0 | 1, 1, 0 |
| `mismatch_pct` | 1.25 | 1.49 | 1.80 | 31.9 | | 1.73 | 1.50 |
| `up_ua` | 20.7 | 20.4 | 17.0 | 32.2 | | 12.9 | 28.4 |
| `leak_na` | 0.086 | 0.71 | 0.22 | 0.033 | | 0.71 | 0.22 |

The filter's leakage reads 4 fA at every corner, which is the 1e15 ohm shunt that the static run puts on each node, since the kit's MIM and rppd models carry no DC path. At fast_hot_low the gain run stops the bench, because the oscillator gives no divider clock in band 11 at 0.86 V. The detector at that crossing is in the development bench's table below.

`pllbench.pump.measure(vdd, folder, [2, 3, 4])` at the three corners, band 8 at VMID, run by hand in the same work tree:

| Figure | tt | slow | fast |
|---|---|---|---|
| Window, each side (ns) | 1.0 | 1.2 | 0.8 |
| Reset delay (ps) | 244 | 268 | 216 |
| Up current at code 3 and 0.80 V (uA) | 19.2 | 16.0 | 22.3 |
| IBAND_CP in band 8 (uA) | 4.80 | 4.00 | 5.55 |
| Band scale of bands 0 and 15 | 0.200, 1.669 | 0.195, 1.653 | 0.210, 1.698 |
| Run time (s) | 140 | 123 | 160 |

The window steps by 0.2 ns, so each figure is good to 0.1 ns. Both sides agree at every corner. The sign-off bench's band and pump figures differ from these because it works in the band for 480 MHz.

### Development bench

`SIGNOFF_CORNER=<corner> python3 -m pllbench.bench_pump`, on the schematics, 30 to 60 s a corner. The pump runs at k = 4 on the NMOS mirror's band current (5.6 to 6.2 uA). The detector's inputs come from kit buffers with 100 ps edges and 15 fF of wire. Edge figures come from a run into the pump and filter with 20 ps steps, the window flags from a run into switch gates with 50 ps steps.

| Figure | tt | slow | fast | slow_cold | fast_hot_low |
|---|---|---|---|---|---|
| Reset delay, shorter of UP and DN (ps) | 238 | 263 | 211 | 285 | 215 |
| Skew of UP, UPB, DN, DNB (ps) | 9.4 | 8.9 | 7.7 | 11.1 | 5.0 |
| UP and DN during DIV_RSTB = 0 (mV) | 0.5 | 0.4 | 0.5 | 0.4 | 0.3 |
| Window flags at -1.5, -0.5, 0, 0.5, 1.5 ns | correct | correct | correct | correct | correct |
| k from I_up / I(IBAND_CP) at 0.82 V | 4.00 | 4.00 | 4.01 | 3.96 | 4.01 |
| Mismatch at 0.70 V | 0.49% | 0.51% | 0.40% | 1.97% | -0.19% |
| Mismatch at 0.82 V | -0.04% | -0.05% | -0.18% | 1.04% | -0.74% |
| Mismatch at 0.95 V | -0.85% | -1.33% | -1.03% | -0.26% | -1.90% |
| Dummy node error, 0.70 to 0.95 V (mV) | 0.9 | 2.4 | 0.7 | 0.9 | 2.0 |
| Leakage into VCTRL, PUMP_EN = 0 (nA) | 0.07 | 0.71 | 0.19 | 0.03 | 0.85 |
| VC_HIGH trip offset / hysteresis (mV) | -0.2 / 4.0 | -0.1 / 5.5 | -0.1 / 3.5 | -0.1 / 3.0 | -1.5 / 4.5 |
| VC_LOW trip offset / hysteresis (mV) | 0.0 / 4.5 | 0.1 / 5.5 | 0.1 / 3.5 | -0.1 / 3.5 | 1.1 / 5.0 |
| Preset from 0 V to within 10 mV of VMID (ns) | 121 | 124 | 90 | 129 | 99 |
| VCTRL error 0.3 us after PRESET (mV) | -3.5 | -5.8 | -2.2 | -2.6 | -5.7 |

Mismatch is (I_up - I_dn) over their mean. Trip offsets are against the references that the bias block gave at that corner, 0.71 to 0.74 V for VREF_LOW and 0.90 to 0.94 V for VREF_HIGH. Leakage is the worst over 0.70 to 0.95 V with UP and DN both low and both high.

## Not met

- Mismatch at slow_cold in band 15 reaches 31.9% at 0.70 V and code 4. The sink's output switch is a PMOS whose gate drive is VCTRL itself, and at ss and -40 C it saturates near 30 uA at 0.70 V, while band 15 asks 8 uA a unit there. Above 0.70 V the source still runs 2.8% high at 0.75 V, falling to under 1% at 0.95 V, because the replica drain rises when cold. VC_LOW trips near 0.71 V at that crossing, so the collapse sits at the bottom of the window the logic keeps.
- The sign-off bench fails at fast_hot_low, where the oscillator stops in its gain run.

- Near balance the pump gives far less charge than its DC current says. At slow, in a transient of bias, core, detector and pump with VCTRL held at 0.7765 V (development runs, schematic), the 270 ps reset pulse ends before the output switches turn on. UPB and DNB reach only 0.33 V and the switch gates 0.37 V, so each switch passes a sliver of charge below threshold. Within 20 ps of balance the charge grows by 7.5 uA per unit of error, 14 uA from 30 to 70 ps and 27 to 41 uA beyond 100 ps, against 27.8 uA DC. At equal edges the net is +0.14 fC, since the UP switch's source sits 41 mV above VCTRL. At tt, with VCTRL at 0.82 V, the switch gates reach only 0.26 V. The charge settles within two cycles and does not drift.

## Open points

- When PRESET rises, the buffer's input gates share their charge with VMID. From an empty filter, VMID falls to 0.23 V and takes about 120 ns to return within 10 mV through the ladder of the bias block. The preset times above include this.

## Design failures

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
- Bench, fast_hot_low. ngspice wrote the last time point of the oscillator run twice, and the shared table reader refused the file. The bench drops a row whose time repeats the one before exactly and checks the rest as before.
- Bench, fast_hot_low. The gain run first used band 15, which gave no divider clock at 0.78 V. The upper band is now 11, which still stops at 0.86 V there.
- Bench, tt, comparator sweeps. The shared table reader refuses a scale that falls, so the falling sweep is turned over before it is read.
