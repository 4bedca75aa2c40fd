# mauve-lock datasheet

## What it is

mauve-lock is an integer-N charge-pump PLL in IHP SG13G2 1.2 V CMOS that multiplies a 40 MHz reference by N = 8 to 12 and delivers a 320 to 480 MHz CMOS clock. It runs from 1.14 to 1.26 V, a supply it shares with busy digital blocks, over -40 to 125 C. The oscillator is a four-stage differential ring whose tail current is held against the supply by a replica bias-current controller, while a voltage-swing controller drives the ring's PMOS loads so that the swing cancels what the current loop leaves. Both controllers follow "Supply Noise Insensitive Ring VCO with On-Chip Adaptive Bias-Current and Voltage-Swing Control" (Park and Choi, IEEE ISCAS 2011, Section II), carried from 0.13 um to this kit. The IP comes as two blocks, the analog top `pll_analog` (SPICE on sg13_lv devices, rppd and cap_cmim) and the control logic `pll_logic` (synthesisable SystemVerilog with an APB register block). Of the analog blocks only the ring core with its controllers is drawn.

## Block diagram

```
            +-----+ UP,UPB +--------+       +--------+ VCTRL +--------------------+  +--------+
 REF ------>|     |------->| CHARGE |------>| LOOP   |------>| RING VCO           |->| DIFF TO|--> CLK_OUT
 40 MHz     | PFD | DN,DNB | PUMP   |       | FILTER |       | current controller |  | CMOS   |
      +---->|     |------->| + buf  |       | R,C1,C2|       | swing controller   |  | BUFFER |--+
      |     +-----+        +--------+       +--------+       +--------------------+  +--------+  |
      |   PH_EARLY,PH_LATE   ^ ICP  VC_LOW,VC_HIGH              ^ BAND[3:0]                       |
      |  FB   |              |          |                       |                    +---------+  |
      +-------+--------------+----------+-----------------------+----------FB, CNT---| DIVIDER |<-+
      |     +-------------------------------------------+                            | 3 x 2/3 |
      +---->| LOGIC: sequencer, band search, lock and   |--> RATIO[2:0] ------------->|         |
            | loss-of-lock detectors, APB registers     |                            +---------+
            +-------------------------------------------+
 BIAS: beta multiplier on rppd with a CTAT share, 10 uA to the ring and the pump,
       VMID and the two window references
```

The loop filter is R_f 9.2 kohm in series with C1 60.6 pF, with C2 2.1 pF across, all rppd and cap_cmim. The divider gives N = 8 + RATIO.

## Ports

The analog top and the logic are separate blocks, and no netlist in the IP joins them. The integrator connects the analog top's control ports to the logic's ports of the same name and drives REF and ref_clk from the same 40 MHz reference.

### Analog top, `pll_analog`

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V, shared with digital blocks |
| REF | input | 40 MHz reference, rising edges count. Characterised with 100 ps edges behind 200 ohm |
| CLK_OUT | output | 320 to 480 MHz CMOS clock, characterised into 100 fF |
| FB | output | Divider output. It feeds the detector inside the top, and the logic does not use it |
| CNT | output | Second 2/3 cell's output, two cycles per FB cycle for N = 8 to 11 and three for N = 12, to the logic's cnt |
| BAND0 to BAND3 | input | Band code, 16 bands, from band[3:0] |
| RATIO0 to RATIO2 | input | N - 8, from ratio[2:0] |
| ICP0 to ICP2 | input | Pump multiple k = ICP + 1, from icp[2:0] |
| RING_EN | input | 0 stops the ring and turns off its band DAC and both controllers |
| PUMP_EN | input | 1 lets the pump follow the band current; with PRESET also 0, the pump holds its reference current |
| PRESET | input | 1 drives VCTRL to VMID |
| DIV_RSTB | input | 0 holds the divider with FB and CNT high and the detector with UP and DN low |
| PH_EARLY, PH_LATE | output | FB earlier or later than the detector's phase window in the reference cycle just ended |
| VC_LOW, VC_HIGH | output | VCTRL below the low or above the high window reference |

Every control input takes CMOS levels on VDD. The bias block, the pump's buffer and its two comparators have no enable and draw their current at all times. PRESET = 1 parks the pump, and outside PRESET its branches run into the dummy node whenever the detector holds UP and DN low.

### Logic, `pll_logic`

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| ref_clk | input | REF | 40 MHz reference, the same clock as REF |
| rst_n | input | any | Reset, asserted at any time, released through a synchroniser in each domain |
| band[3:0] | output | REF | Band code to BAND0 to BAND3 |
| ratio[2:0] | output | REF | N - 8 to RATIO0 to RATIO2, changed only while the divider is held |
| icp[2:0] | output | REF | Pump code to ICP0 to ICP2 |
| ring_en, pump_en, preset, div_rstb | output | REF | Analog enables, see Modes |
| cnt | input | CNT | From CNT, counted on rising edges |
| ph_early, ph_late | input | async | From PH_EARLY and PH_LATE |
| vc_low, vc_high | input | async | From VC_LOW and VC_HIGH |
| pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | input | pclk | APB |
| prdata[31:0], pready, pslverr | output | pclk | APB, no wait states |
| lock | output | REF | Loop locked |
| loss_of_lock | output | REF | Sticky, set by every loss of lock |
| cal_fail | output | REF | Band search or band move failed, cleared when a search starts |

Every output is driven by a flop with an asynchronous reset, except prdata, pready and pslverr, which decode the APB inputs and the registers. `flow/pll_logic.sdc` declares REF at 25 ns, CNT at 2.857 ns and pclk at 10 ns as asynchronous groups, with 3 ns of input and output delay on the APB and 5 ns of output delay on the outputs in the REF domain. The flags from the analog top enter two-flop synchronisers and are false paths.

## Registers

Word addresses on paddr[7:0], from `rtl/pll_registers.sv` and `rtl/pll_pkg.sv`. The registers reset with presetn and the reference domain with rst_n.

| Address | Name | Fields | Reset | Access |
|---|---|---|---|---|
| 0x00 | CONTROL | 0 enable, 1 standby, 2 relock on loss of lock | 0x5 | read, write. Bits 31:3 of a write are ignored |
| 0x04 | RATIO | 3:0 N | 0x8 | read, write of 8 to 12 |
| 0x08 | ICP | 2:0 pump code, k = code + 1 | 0x3 | read, write of the accepted code 3 |
| 0x0C | STATUS | 2:0 state, 3 lock, 4 loss_of_lock, 5 cal_fail, 11:8 band | 0x000, then live | read. A write of one to bit 4 clears loss_of_lock, the other bits are ignored |

pready is always high, so every transfer ends in its first access cycle. pslverr is asserted in the access phase of a refused transfer, and a refused write leaves both the register and the running value alone. These are refused:

- a RATIO write whose whole 32-bit word is below 8 or above 12 (0x10A is refused, for example),
- an ICP write whose word is above 7 or whose code is not set in ICP_ACCEPTED (`rtl/pll_pkg.sv`, code 3 alone), the code that the model bench sweeps,
- any read or write of an address not in the table, including unaligned ones, which reads 0.

The logic starts enabled at N = 8 and pump code 3 without any write, since the system may take pclk from this clock, and 320 MHz is safe for every consumer until software picks a ratio. Every accepted RATIO write, the running value included, starts a new search and drops lock. An ICP write takes effect on the running loop without a search. STATUS crosses from the REF domain through a synchroniser, so it trails the logic by a few pclk cycles, and during a band move it shows the settled band. State codes are RESET 0, BIAS_WAIT 1, PRESET 2, SEARCH 3, TRACK 4, LOCKED 5 and STANDBY 6.

## Modes

Everything but the registers and the CNT counter runs on the reference. The state machine of `rtl/pll_sequencer.sv` sets the analog enables as follows.

| State | RING_EN | PRESET | DIV_RSTB | PUMP_EN | Leaves |
|---|---|---|---|---|---|
| RESET | 0 | 0 | 0 | 0 | to BIAS_WAIT while enabled |
| BIAS_WAIT | 0 | 0 | 0 | 0 | to PRESET after 80 cycles |
| PRESET | 1 | 1 | 0 | 0 | to SEARCH after 12 cycles |
| SEARCH | 1 | 1 | 1 | 0 | to TRACK when the search ends, parks when it fails |
| TRACK | 1 | 0 | 0, then 1 | 0, then 1 | to LOCKED on lock, to STANDBY on request |
| LOCKED | 1 | 0 | 1 | 1 | on loss of lock, to PRESET with relock enabled, else to TRACK |
| STANDBY | 0 | 0 | 0 | 0 | on wake, to TRACK or PRESET |

A cleared enable bit returns to RESET from every state.

### Calibration

After reset the sequencer waits 80 reference cycles for the bias block, the bound of the bias_startup row, and then spends 12 cycles in PRESET, which starts the ring, drives VCTRL to VMID and loads the ratio into the held divider. The band search is a binary search over the four band bits from code 8, with VCTRL at VMID and the pump parked. Each step waits 4 cycles, waits for the first CNT count and sums the count over 16 cycles against a target of 32 counts (48 at N = 12). The search ends on whichever of the two bands bracketing the target counts nearer.

TRACK starts in three steps of one cycle each. The divider and detector are held, then released together on one reference edge, and then the pump is turned on. The lock detector then needs 32 clean cycles in a row, with neither phase flag set and the running count difference within one, before the sequencer enters LOCKED and raises lock.

| Sequence | Reference cycles | Time |
|---|---|---|
| Reset to the end of the search | 80 + 12 + 4 or 5 steps of about 21 | 4.5 to 5.0 us |
| Search end to lock | 3 start steps, acquisition, 32 clean cycles and 2 of synchroniser | about 2 us |
| Wake to lock | 8 ring start, 1 release, 1 pump, 32 clean cycles and the latency | 1.1 us |
| Band move | 64 persistence and 1024 dither | 27.2 us |
| Loss of lock to a new search | 4 flagged, 4 of latency, 12 in PRESET | 0.5 us |

These times are the logic's cycle counts from `rtl/pll_pkg.sv` and `doc/logic.md`. The measured lock from reset and relock after standby, with acquisition, are the lock_time and relock_time rows under Electrical characteristics.

The search fails, sets cal_fail and parks in SEARCH with the ring off and the divider held when a step sees no count within 16 cycles, when a window counts nothing, or when the search ends on band 15 more than an eighth of the target below it or on band 0 more than an eighth above it. It stays parked until a RATIO write, a standby request or a disable.

### Run

In LOCKED the loop tracks on its own. In TRACK and LOCKED, when VC_LOW or VC_HIGH holds for 64 cycles, the band moves by one code, down or up. The move is a first-order sigma-delta dither between the old and new codes whose density rises by one 1024th a cycle. The detector judges loss of lock by the count alone while a move runs, since each dithered cycle is a whole band step for one reference period. The band code saturates at 0 and 15, and a move asked past an end, or a second move in the same direction since the last search, sets cal_fail.

Loss of lock is four flagged cycles in a row or a running count difference of two or more. It clears lock and sets the sticky loss_of_lock. With relock enabled (CONTROL bit 2, set at reset) the sequencer goes to PRESET and searches again, and otherwise it returns to TRACK.

### Standby and wake

Setting CONTROL bit 1 stops the ring, parks the pump and holds the divider and detector, while BAND and the filter's charge are kept. A request during a band move waits for the move to end, so the filter's charge fits one band. The pump delivers no charge, since the held detector keeps UP and DN low, but it holds its reference current through standby on a keeper, so that its current is there when it is turned on again. The bias block, the pump's buffer, its reference and the comparators stay on, and standby current has not been measured. The keeper's charge leaks away slowly, fastest at high temperature and fast devices. A standby long enough to drain it leaves the pump's reference to restart from the band current at the wake, and relock after such a standby has not been simulated.

Clearing the bit wakes the loop. The ring runs for 8 cycles first, because a divider released before the ring runs starts the loop with a large phase error. The divider and detector are then released together on one reference edge and the pump is turned on one cycle later. Loss of lock is masked after a wake until the first lock. A wake with VC_LOW or VC_HIGH set, as after a long standby that has drained the filter, or with a ratio write pending, goes through PRESET and a new search instead.

## Electrical characteristics

Every figure in this table comes from one run of `.ci/run` (that is, `make test` and `signoff run` on both configurations) on a clean clone of commit 7d21d81 with an empty HOME, started on 2026-12-26 at 10:55 UTC, with `make compare` and `make cost` as its last steps. That run ended with SIGNOFF PASS for the core's configuration and SIGNOFF OPEN for the loop's, where every row that failed is on the pending list. The Run column names the bench of that run that printed the row.

Min and Max are taken over the tt, slow and fast sign-off corners, with the corner that gives each in brackets, and Typical is tt. The tt corner is tt devices at 1.2 V and 27 C. The slow corner is ss, 1.14 V and 125 C and the fast corner ff, 1.26 V and -40 C, each with the matching resistor and capacitor corners.

In the Source column, extracted means the ring core's extracted layout (Magic's netlist with its parallel fingers combined) with every other block on its schematic, with junction areas and estimated wire loads. Schematic means no drawn block is in the figure. Model means the sampled loop model fed by block simulations that the model bench made in the same run at the same corner, and RTL means the logic in Icarus under cocotb.

| Parameter | Min | Typical | Max | Limit | Source | Run |
|---|---|---|---|---|---|---|
| Supply VDD (V) | 1.14 (slow) | 1.20 | 1.26 (fast) | 1.14 to 1.26 | condition | every bench |
| Temperature (C) | -40 (fast) | 27 | 125 (slow) | -40 to 125 | condition | every bench |
| Reference frequency (MHz) | | 40 | | 40 | condition | every bench |
| Divider ratio N | 8 | | 12 | 8 to 12 | condition | divider, model, logic. The loop bench runs N = 12 |
| Output frequency, N times 40 MHz (MHz) | 320 | | 480 | 320 to 480 at every corner | extracted | osc, covered by the two range rows below |
| range_low, band 0 at the VC_LOW trip point (MHz) | 202.4 (slow) | 222.0 | 252.6 (fast) | at most 320 | extracted | osc |
| range_high, band 15 at the VC_HIGH trip point (MHz) | 631.8 (slow) | 756.5 | 872.9 (fast) | at least 480 | extracted | osc |
| core_range_high, band 15 at 0.91 V, core alone (MHz) | 631.6 (slow) | 762.7 | 896.4 (fast) | at least 480 | extracted | core, in the core's configuration |
| band_overlap, least overlap of adjacent bands (%) | 14.6 (slow) | 25.0 | 26.5 (fast) | at least 10 | extracted | osc |
| Control window, VC_LOW to VC_HIGH trip points (V) | 0.700 to 0.836 (fast) | 0.746 to 0.904 | 0.785 to 0.948 (slow) | | schematic, bias and pump | osc |
| Band and VCTRL in lock at 480 MHz | 4, 0.822 V (fast) | 7, 0.748 V | 9, 0.822 V (slow) | | extracted | loop |
| Oscillator gain at the 480 MHz preset (MHz/V) | 202 (slow) | 300 | 418 (fast) | | extracted | loop |
| Supply window, VC_LOW's falling trip to VC_HIGH's rising trip (V) | 0.700 to 0.844 (fast) | 0.737 to 0.913 | 0.774 to 0.950 (slow) | | schematic, bias and pump | supply |
| static_320, static supply sensitivity at 320 MHz, worst of two settings (%/%) | 0.056 (tt) | 0.056 | 0.102 (slow) | at most 0.15 | extracted | supply |
| static_400, worst of two settings (%/%) | 0.067 (tt) | 0.067 | 0.125 (slow) | at most 0.15 | extracted | supply |
| static_480, worst of two settings (%/%) | 0.076 (tt) | 0.076 | 0.147 (slow) | at most 0.15 | extracted | supply |
| dynamic_320, 10 MHz 24 mV supply sine at 320 MHz, worst of two settings (%/%) | 0.046 (slow) | 0.218 | 0.368 (fast), missed | at most 0.25 | extracted | supply |
| dynamic_400, worst of two settings (%/%) | 0.030 (tt) | 0.030 | 0.182 (fast) | at most 0.25 | extracted | supply |
| dynamic_480, worst of two settings (%/%) | 0.101 (fast) | 0.143 | 0.242 (slow) | at most 0.25 | extracted | supply |
| Supply power in lock at 480 MHz (mW) | | 3.27 | | at most 20, at tt | extracted | loop, tt only |
| bandwidth_low, least loop bandwidth over N = 8 to 12 at code 3 (MHz) | 1.21 (slow) | 1.31 | 1.45 (fast) | at least 1 | model, extracted | model |
| bandwidth_high, greatest loop bandwidth (MHz) | 2.13 (tt) | 2.13 | 2.35 (fast) | at most 3 | model, extracted | model |
| phase_margin, least phase margin (deg) | 66.8 (fast) | 67.7 | 67.7 (tt) | at least 50 | model, extracted | model |
| lock_time, lock from reset with the band search, worst ratio (us) | 6.58 (tt) | 6.58 | 6.88 (slow) | at most 10 | model and RTL | model |
| relock_time, relock after 100 us of standby, worst ratio (us) | 1.20 (slow) | 1.30 | 1.30 (tt, fast) | at most 2 | model and RTL | model |
| lock_typical and lock_corners, closed loop locked on transistors | 1 | 1 | 1 | 1 | extracted | loop |
| Settling to 20 ps after a 1 ns phase step at N = 12, transistors (us) | 0.925 (fast) | 1.075 | 1.300 (slow) | | extracted | loop |
| The same settling, model (us) | 0.975 (fast) | 1.175 | 1.200 (slow) | | model, extracted | loop |
| Overshoot past the final error after the step, transistors (ps) | 142 (fast) | 143 | 144 (slow) | | extracted | loop |
| The same overshoot, model (ps) | 120 (slow) | 138 | 138 (tt) | | model, extracted | loop |
| Final phase error, the static offset, FB minus REF (ps) | -110.5 (slow) | -79.3 | -30.3 (fast) | | extracted | loop |
| agree_peak, overshoot, model against transistors (%) | 3.9 (tt) | 3.9 | 16.7 (slow) | at most 20 | model and extracted | loop |
| agree_settle, settling, model against transistors (%) | 5.4 (fast) | 9.3 | 9.3 (tt) | at most 20 | model and extracted | loop |
| jitter, random, 10 kHz to 20 MHz, worst setting, an estimate (ps rms) | 57 (fast), missed | 66, missed | 78 (slow), missed | at most 15 | model, estimate, extracted | model |
| reference_spur, stretch (dBc) | -73.5 (fast) | -61.4 | -60.5 (slow) | at most -35 | extracted | pump |
| pump_slope_min and pump_slope_max, the pump's charge slope from 20 ps to 1 ns over its DC current, project rows (%) | 91.9 (slow), missed | 96.0 to 117.5, missed | 134.2 (slow), missed | 95 to 105 | extracted core, schematic pump | pump |
| pump_ratio, up current at code 3 over four times IBAND_CP, project row (%) | 98.2 (fast) | 98.8 | 99.2 (slow) | 97 to 103 | extracted core, schematic pump | pump |
| wake_relock, relock after 100 us of standby on transistors at N = 12, project row (us) | 1.175 (tt, slow) | 1.175 | 1.425 (fast) | at most 2 | extracted | wake |
| wake_lock_held, that lock held to the end of the run, project row | 1 | 1 | 1 | 1 | extracted | wake |
| wake_pump_min and wake_pump_max, pump current in the microsecond after a wake over its DC current, project rows (%) | 94.2 (slow) | 96.6 to 102.8 | 105.7 (fast) | 90 to 110 | extracted core, schematic pump | model |
| duty_cycle, CLK_OUT over 30 mismatch samples at tt, the buffer's mismatch alone, driven by an ideal ring; with the ring's mismatch too, the duty cycle fails 47 to 53%, stretch (%) | 48.50 | | 52.01 | 47 to 53 | schematic | buffer, tt only |
| divider_speed, margin over the ring's top (%) | at least 120 (every corner) | at least 120 | | at least 10 | extracted | divider |
| bias_startup, settling after the supply ramp (us) | 0 (fast) | 0.093 | 0.173 (slow) | at most 2 | schematic | bias |
| logic_bench, failed cases of the logic bench | | 0 of 28 | | 0 | RTL | logic |
| logic_reset, outputs unknown after reset | | 0 | | 0 | RTL | logic |
| logic_routed, violations after detailed routing | | 0 | | 0 | routed layout | flow |
| logic_setup_slow, worst setup slack, slow Liberty corner, 5% derate (ns) | | 0.964 | | at least 0 | routed layout | flow |
| logic_hold_slow, worst hold slack, slow Liberty corner, 5% derate (ns) | | 0.178 | | at least 0 | routed layout | flow |
| logic_setup_fast, worst setup slack, fast Liberty corner, 5% derate (ns) | | 2.014 | | at least 0 | routed layout | flow |
| logic_hold_fast, worst hold slack, fast Liberty corner, 5% derate (ns) | | 0.048 | | at least 0 | routed layout | flow |

- The jitter is an estimate from simulated sensitivities and device noise, not a noisy simulation. ngspice has no periodic noise analysis and its devices are silent in transient, so no noiseless run is read as jitter. The ring's impulse sensitivity function comes from charge kicks in a transient of the extracted core and its device noise from .noise at the cycle's bias points on the schematic. The pump, filter resistor and bias path add their noise, and the model's closed loop shapes each source. The bias current's noise through the band DAC carries 86.4 to 92.1% of it at the three corners. At typical the ring's white part was checked against free-running rings with seeded noise currents on every ring device, ten runs of 1002 cycles, which accumulate jitter 2.8 dB slower than the impulse sensitivity predicts (development runs of `make noise-transient`, 2026-12-24). The method, that check and what the method leaves out are in `doc/notes/jitter.md`.
- The closed loop on transistors starts at N = 12 and pump code 3 from the band and control voltage that the bench's own oscillator runs give for 480 MHz, with the first reference edge 1 ns ahead of the first feedback edge. Lock means the phase error at the detector settles within 20 ps and holds for 20 reference cycles, and the run stops there. The model rows of the loop bench come from the model run over the same cycles on the pump's charge curve, filter, controller pole and reset delay that the bench measures at the same corner, through the same step.
- The wake rows run the same top through 100 us of standby from where it would lock at 480 MHz, then through the logic's wake, and judge relock by the lock detector's rule with the logic's latencies, from the register write that ends standby. The run stops once the loop has settled, or 2.5 us after the write. The model takes the pump's measured current after a wake for its own relock.
- The power is the analog top's in lock with 100 fF on CLK_OUT and kit inverters on its logic ports. It leaves out the logic.
- The divider margin of 120% is the top of the divider bench's frequency search, so the true margin is at least that.
- The range and overlap rows count only control voltages inside the window between the VC_LOW and VC_HIGH trip points, which the oscillator bench simulates on the real bias and pump at each corner.
- The supply bench holds each target at the highest and the lowest band that reach it inside its window, each at the control voltage that gives the target, and a row's figure is the worse of the two. Its window runs from VC_LOW's trip on a falling control voltage to VC_HIGH's on a rising one, so it is a little wider than the trip points above. The table below gives each setting.
- The logic's rows come from the flow bench in the same run. It takes the logic through the kit's stock OpenROAD flow to a routed layout and times it with the flow's extracted parasitics, one Liberty corner at a time (slow 1.08 V and 125 C, fast 1.32 V and -40 C) with a 5% derate (`doc/logic.md`, Flow). Routed layout means that layout, not a drawn block of this table's other rows.
- Only the three sign-off corners are in this table. The crossings of process, supply and temperature are under Rows not met.

Supply rows at each setting, from the supply bench of the same run (extracted core). Each cell gives the band, the control voltage, and the static and dynamic figures in %/%.

| Setting | tt | slow | fast |
|---|---|---|---|
| 320 MHz, highest band | 2, 0.799 V, 0.053, 0.131 | 3, 0.859 V, 0.102, 0.046 | 1, 0.748 V, 0.074, 0.292 |
| 320 MHz, lowest band | 1, 0.908 V, 0.056, 0.218 | 3, 0.859 V, 0.102, 0.046 | 0, 0.840 V, 0.036, 0.368 |
| 400 MHz, highest band | 4, 0.820 V, 0.067, 0.030 | 6, 0.825 V, 0.124, 0.137 | 3, 0.735 V, 0.087, 0.131 |
| 400 MHz, lowest band | 4, 0.820 V, 0.067, 0.030 | 5, 0.949 V, 0.125, 0.099 | 2, 0.827 V, 0.060, 0.182 |
| 480 MHz, highest band | 7, 0.749 V, 0.073, 0.143 | 9, 0.823 V, 0.146, 0.242 | 5, 0.731 V, 0.093, 0.101 |
| 480 MHz, lowest band | 6, 0.857 V, 0.076, 0.097 | 8, 0.947 V, 0.147, 0.210 | 4, 0.823 V, 0.068, 0.070 |

## Ring without controllers

The same four stages with a fixed tail mirror and load gates on a fixed voltage are simulated at each corner beside the compensated ring, to show what the two controllers buy. `doc/notes/ring_plain.md` gives the bench, its runs and the figures side by side.

These figures come from the `make compare` step of the sign-off run above (plain ring on its schematic at one setting per target, compensated ring on the extracted core at the worse of its two settings).

| At 400 MHz | tt, compensated | tt, plain | slow, plain | fast, plain |
|---|---|---|---|---|
| static supply sensitivity (%/%) | 0.067 | 18.2, over 1.14 to 1.20 V where it swings | not reached | not reached |
| dynamic supply sensitivity (%/%) | 0.030 | 12.5 | not reached | not reached |
| frequencies inside the control window (MHz) | 222 to 757 | 180 to 493 | 73 to 93 | 868 to 1053 |

## Plots

![Band curves](plots/tuning_curves.png)

The band curves come from the typical run of the oscillator bench in the sign-off run above, on the extracted core, drawn by `python3 -m pllbench.plots` from that clone's run folders.

![Lock transient](plots/lock_transient.png)

The lock transient comes from the typical run of the loop bench in the same sign-off run, on the extracted core, drawn the same way.

![Phase noise by source](plots/phase_noise.png)

The phase noise by source is an estimate at typical from one run of `make noise` on the previous landing's parameter set (schematic sensitivities and device noise, shaped by the model), in the worst setting of the accepted codes, and it has not been redrawn on the extracted core.

![Core layout](plots/vco_core_layout.png)

The core layout is drawn by `make gds` (`layout/vco_core_png.py` on the GDS that `layout/vco_core.py` writes) from the layout script as committed.

## Area

| Part | Drawn | Area |
|---|---|---|
| vco_core, the ring with both controllers, band DAC and V-to-I | yes, by `layout/vco_core.py` | 30141 um2, 198.6 by 151.8 um with its guard ring |
| loop filter | no, schematic | MIM alone 0.035 mm2 (C1 seven 69.7 um squares, C2 one 36.5 um square) |
| bias, output buffer, divider, detector, pump | no, schematics | not estimated |
| logic | placed and routed by the flow bench, not drawn by hand | 72,527 um2 of core at 40% utilisation, 1933 cells without fill |

The core has no DRC error in the kit's main and extra-rules KLayout decks and matches its schematic in signoff's LVS (the core's sign-off run above) and in the kit's KLayout LVS (`make lvs-klayout`, run started 2026-12-25 17:59 UTC, layout notes, Results). Signoff runs neither the kit's density rules, which it applies only to cells marked for them, nor its antenna rules. The kit's antenna deck, run by `make antenna` in their place, flags nine gates on the ports RING_EN and BAND0 to BAND2, which have no protection diode in the core (layout notes, Antenna). Its rows are of unequal length and the corner above fold_pmos is empty, so the core is larger than its devices need. The other analog blocks exist only as schematics, and their wire loads in the analog top are estimated from an assumed floorplan at about 0.1 fF/um, so the IP has no floorplan and no total area yet. The filter's MIM, sized from the schematic, is larger than the drawn core. Synthesis of the logic with Yosys gives 1446 cells with 299 flops and no latch (`doc/logic.md`, Synthesis).

## Rows not met

These rows of the specification are missed in the sign-off run above, each listed in `signoff/pending`.

- dynamic_320 is 0.368 %/% at fast on the extracted core against 0.25 in band 0 at 0.840 V, and 0.292 in band 1 at 0.748 V, the two ends of the window. At one setting it was 0.253 on the schematic (development runs of the oscillator bench). The couplings of the controllers' nets slow the swing loop's answer to the 10 MHz tone. In tone runs at fast on edited copies of the extracted netlist (development runs), spacing them in the layout brought the figure at one setting from 0.437 to 0.359, and with no coupling at all it would still be 0.265. A capacitor on V5 met it at 100 fF but tripled it at 200 fF, so it was not taken (`doc/notes/layout.md`, Controller nets).
- jitter is an estimated 66 ps rms at tt, 78 at slow and 57 at fast against 15 ps. The bias block's noise through the band DAC carries 86.4 to 92.1% of it. Five attempts on the earlier V-to-I are recorded in `doc/notes/jitter.md`, the best a filter on the DAC's gate with larger current-loop devices at 51.8 ps at tt (development run, schematic), but each made the oscillator's supply figures worse and none was taken.
- The project's row pump_slope_min misses at slow (91.9%) and pump_slope_max at every corner (107.9 to 134.2%). Near balance the charge of a 20 to 50 ps error runs off the DC current, from the switches' feedthrough and a dummy node that the buffer does not hold while one side pumps alone. Five attempts are in `doc/notes/pump.md`.

These block targets of the plan are not met, each listed in `signoff/pending`.

- The reference current, band DAC plus returned tuning current, moves 4.25 to 4.89% over 1.14 to 1.26 V against 0.5%, since both sink with their drains on V1 (development runs of `pllbench.core_op` on the extracted core, band 15 at 0.91 V, `doc/notes/vco_core.md`). V4's tracking cancels it at the three corners, which is why the static rows are met there.
- At 1.14 V in band 15 the current amplifier's input on V3 and the swing amplifier's input on V4 keep under 50 mV of Vds over Vdsat at every corner, and the current amplifier's output PMOS is in triode at slow (the same runs). The current loop does not balance there.
- The step from band 14 to 15 exceeds 0.8 of the narrower span at slow, and the gain at the 480 MHz setting spreads just over 2:1 over the corners (sign-off run, extracted).
- The control window at fast is 0.136 V wide against at least 0.15 V, clipped at 0.700 V (sign-off run, schematic), from the threshold spread of the bias block's CTAT device.
- A band move in LOCKED keeps lock, but the dither puts a whole band step on one cycle and the phase error reaches about 1.6 ns (logic bench on the model at typical).
- The plan's later revision is not built: a low-pass on the reference path with its own QUIET input (the analog top has no QUIET port), quieter reference mirrors, a faster swing loop and a ring noise budget of -98 dBc/Hz at 1 MHz and 480 MHz.
- The core's ports RING_EN and BAND0 to BAND2 carry no antenna diode, and the kit's antenna deck flags nine gates on them (`make antenna`, outside CI).

Each block's shortest bench was also run on the extracted core at the crossings that the specification's ranges allow (one run of `make crossings`, `doc/notes/crossings.md`). Every block works at every crossing, but these rows are missed there.

| Crossing | Row missed | Figure | Limit |
|---|---|---|---|
| ff, 1.14 V, 125 C | range_low, band 0 at the VC_LOW trip point | 338.1 MHz | at most 320 |
| ss, 1.14 V, 125 C, bcs passives | band_overlap | 1.1% (bands 10 and 11), 9.5% within 320 to 480 MHz | at least 10 |
| ff, 1.26 V, -40 C, wcs passives | static_400, static_480 | 0.183, 0.180 %/% | at most 0.15 |
| ss, 1.14 V, -40 C | dynamic_400, dynamic_480 | 0.289, 0.448 %/% | at most 0.25 |
| ff, 1.26 V, 125 C, outside `make crossings` | range_low, dynamic_400 | band 0 at VC_LOW's trip just above 320 MHz, dynamic_400 missed in bands 0 and 1 | at most 320, at most 0.25 |
| ff and 125 C at 1.14 and 1.26 V | relock_time | N = 8 ends below VC_LOW's trip with cal_fail, and the wake goes through a new search | at most 2 |

The pump's up and down currents are 59.8% apart at ss, 1.14 V and -40 C against the plan's 2%, and the control window at ff, 1.26 V and -40 C with wcs passives is 0.111 V wide.
