# Detector, pump and filter

## Design

### Detector

The detector is the nine-NAND tristate circuit with a delayed reset. Each side has an input gate, a two-NAND latch and a three-input output gate, and a four-input NAND sees both latches. Its output passes a NAND with DIV_RSTB, an rppd of about 7 kohm into the gates of the driver, and the driver before it clears both sides, so both outputs rise fully before the reset clears them. DIV_RSTB = 0 holds the reset on, which keeps UP and DN low. The latches act only on rising edges, so FB, which the divider holds high through its reset, starts a cycle with its first rising edge after release.

- REF and FB are inverted at the input, so rising edges count. Both inverters carry the same load.
- UP and DN come from an inverter, UPB and DNB from an always-on transmission gate sized to match it.
- Each of UP and DN charges an rppd of about 19 kohm into a 75 fF MIM, and an inverter with a low threshold reads that node. A pulse longer than about 1.25 ns, which is 1 ns of phase error plus the reset delay, takes it past the threshold.
- Each flag has a latch of a transmission gate, an output inverter and a weak keeper. It is open only while the reset is on, at the end of each pair of pulses, and holds until the next reset. PH_LATE and PH_EARLY therefore change once a cycle, a reset delay after the later of the two edges, and report the cycle that this reset closed.
- DIV_RSTB = 0 keeps both flag latches open with UP and DN low, so both flags read 0 in reset.

The detector has 78 MOS devices, three rppd and two cap_cmim.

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
| PH_EARLY, PH_LATE | pfd | output | change once a cycle, when the reset fires |
| ICP0 to ICP2 | charge_pump | input | k = ICP + 1 |
| PUMP_EN | charge_pump | input | 0 parks both sources and opens VCTRL |
| PRESET | charge_pump | input | 1 drives VCTRL to VMID |
| IBAND_CP | charge_pump | current in | diode PMOS of 160/4 um to VDD, node 0.34 to 0.45 V below VDD |
| IBIAS_CP | charge_pump | current in | 10 uA into a diode NMOS of 4/4 um, node at 0.41 to 0.48 V |
| VMID, VREF_LOW, VREF_HIGH | charge_pump | voltage in | gate loads only |
| VCTRL | charge_pump, loop_filter | analog | |
| VC_LOW, VC_HIGH | charge_pump | output | full CMOS |

The buffer and comparators draw their current at all times, parked or not. While the pump is enabled, the source and the sink each carry k unit currents all the time, since the idle ones run into the dummy node.

## Results

`python3 -m pllbench.bench_pump` with SIGNOFF_CORNER set, on the schematics, about 30 s a corner. The bench uses the bias block for IBIAS_CP, VMID, VREF_LOW and VREF_HIGH, and an NMOS mirror of 5 uA for the band current, which gives 5.6 to 6.2 uA because of its drain voltage. The pump runs at k = 4. The detector's inputs come from kit buffers with 100 ps edges and 15 fF of wire, and its outputs drive the pump and the filter. FB starts high and falls 5 ns after DIV_RSTB releases, as the divider's output does, so the first edges the detector counts are those of the second reference cycle. Edge figures come from a run with 20 ps steps, the window flags from one with 50 ps steps.

The last two columns are the crossings of the specification's ranges, run with SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP set: slow process at 1.14 V and -40 C (slow cold) and fast process at 1.14 V and 125 C (fast hot).

| Figure | tt | slow | fast | slow cold | fast hot |
|---|---|---|---|---|---|
| Reset delay, least of UP and DN width at zero error (ps) | 245 | 298 | 196 | 306 | 215 |
| Skew of UP, UPB, DN, DNB (ps) | 11.7 | 16.7 | 7.5 | 16.9 | 11.4 |
| UP and DN during DIV_RSTB = 0 (mV) | 0.8 | 0.7 | 1.0 | 0.7 | 1.0 |
| Window flags at -1.5, -0.5, 0, 0.5, 1.5 ns | correct | correct | correct | none set at +-1.5 ns | correct |
| k from I_up / I(IBAND_CP) at 0.82 V | 4.00 | 4.00 | 4.01 | 3.96 | 4.01 |
| Up current at 0.82 V (uA) | 23.67 | 22.89 | 24.96 | 22.30 | 24.14 |
| Mismatch at 0.70 V | 0.49% | 0.51% | 0.40% | 1.97% | -0.16% |
| Mismatch at 0.82 V | -0.04% | -0.05% | -0.18% | 1.04% | -0.71% |
| Mismatch at 0.95 V | -0.85% | -1.33% | -1.03% | -0.26% | -1.88% |
| Dummy node error, 0.70 to 0.95 V (mV) | 0.9 | 2.5 | 0.7 | 0.9 | 1.9 |
| Leakage into VCTRL, PUMP_EN = 0 (nA) | 0.07 | 0.71 | 0.28 | 0.02 | 0.84 |
| VC_HIGH trip offset / hysteresis (mV) | -0.1 / 4.0 | -0.4 / 5.0 | -0.3 / 3.0 | 0.0 / 3.0 | -1.3 / 4.5 |
| VC_LOW trip offset / hysteresis (mV) | 0.0 / 4.5 | 0.1 / 5.5 | 0.0 / 3.5 | 0.0 / 3.0 | 1.2 / 4.5 |
| Preset from 0 V to within 10 mV of VMID (ns) | 121 | 201 | 137 | 108 | 102 |
| VCTRL error 0.3 us after PRESET (mV) | -3.4 | -8.7 | -1.8 | -2.9 | -4.5 |

Mismatch is (I_up - I_dn) over their mean. The bench's static sweep at typical with ICP_CODE set to 0 and to 7 gives k = 1.00 and 7.98 at 0.82 V, with mismatch from 0.5% to -1.0% over 0.70 to 0.95 V. Trip offsets are against the references that the bias block gave at that corner, which span 0.68 to 0.79 V for VREF_LOW and 0.84 to 0.97 V for VREF_HIGH. Leakage is the worst over 0.70 to 0.95 V with UP and DN both low and both high. The preset run starts from an empty filter, and C1 still lags VCTRL with the 0.66 us time constant of R_f and C1 when it ends.

A run of the detector alone, with a switch gate on each output, steps the error from 0.6 to 1.6 ns in 0.1 ns steps on each side. The flags first set at these errors, the same for PH_LATE and PH_EARLY:

| Corner | tt | slow | fast |
|---|---|---|---|
| Window, first error that sets the flag (ns) | 1.1 | 1.4 | 0.9 |

### Not met

- The reset delay spans 196 to 306 ps over the corners and crossings against 200 to 300 ps. The rppd part is about 50 ps at typical. The rest is the gates of the reset loop, which move by about 1.5 times between fast and slow, so the range cannot be met at both ends by the resistor alone.
- At slow process, 1.14 V and -40 C, a 1.5 ns error sets neither flag. The threshold inverter is slow there, and the flag latch closes before its output has crossed.
- The window moves from 0.9 to 1.4 ns over the corners, about as much as the inverter chain it replaced (0.7 to 1.3 ns). The res/cap corners move rppd and the MIM the same way (about 11% and 10% at slow), and the threshold inverter adds its own spread.

### Open points

- Mismatch at slow cold uses almost all of the 2%, because the replica drain follows two threshold voltages and rises to 0.97 V when cold.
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
