# mauve-lock

mauve-lock is an integer-N charge-pump clock generator for a system on chip in IHP SG13G2 1.2 V CMOS. It multiplies a 40 MHz reference by N = 8 to 12 and delivers 320 to 480 MHz from a 1.14 to 1.26 V supply that it shares with busy digital blocks, from -40 to 125 C. Its four-stage differential ring oscillator carries the replica bias-current controller and the voltage-swing controller of "Supply Noise Insensitive Ring VCO with On-Chip Adaptive Bias-Current and Voltage-Swing Control" (Park and Choi, IEEE ISCAS 2011, Section II), carried from 0.13 um to this kit. Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, rppd and cap_cmim. The control logic is synthesisable SystemVerilog, and the loop model and the measurements are Python.

The repository holds the whole loop on transistors, locking at every corner and relocking after standby, the drawn ring core with both controllers (no error in the kit's main and extra-rules DRC decks, LVS clean, antenna rules still open, extracted and simulated in every bench that holds the core), the control logic with its reset test, its self-checking bench around the loop model and its route through the kit's OpenROAD flow, the sampled loop model with its bench and its jitter estimate, a sign-off bench for every block row, and the same ring without controllers, simulated beside the compensated one. The IP's datasheet is `doc/datasheet.md`. The rows still missed are listed in `signoff/pending`, each with its figure and cause.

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

| Block | File | Contents |
|---|---|---|
| bias | `analog/bias.spice` | beta multiplier with CTAT share and start-up |
| vco_core | `analog/vco_core.spice`, `layout/vco_core.py` | ring, current and swing controllers, band DAC, V-to-I, and its layout |
| ring_plain | `analog/ring_plain.spice` | the same four stages without controllers, for comparison only |
| vco_buffer | `analog/vco_buffer.spice` | differential to CMOS, CLK_DIV and CLK_OUT |
| div23, divider | `analog/div23.spice`, `analog/divider.spice` | three TSPC 2/3 cells, N = 8 + RATIO |
| pfd | `analog/pfd.spice` | NAND tristate detector with phase-window flags |
| charge_pump | `analog/charge_pump.spice` | current steering, dummy-node buffer, reference held through standby, VC_LOW and VC_HIGH |
| loop_filter | `analog/loop_filter.spice` | R_f 9.2 kohm, C1 60.6 pF, C2 2.1 pF |
| pll_analog | `analog/pll_analog.spice` | the analog top with estimated wire loads |
| logic | `rtl/`, `flow/` | sequencer, band search, band moves in lock, lock detector, APB registers, and the script that takes them through the kit's OpenROAD flow |
| model | `pllmodel/` | sampled loop, one reference cycle a step, its exact sampled response and the jitter estimate |

Design notes and the failures met on the way are in `doc/notes/` (the layout in `doc/notes/layout.md`), the logic in `doc/logic.md`, the changes from the 0.13 um design and their reasons in `doc/changes_from_013um.md`, the datasheet in `doc/datasheet.md`, and the review findings with their coverage in `doc/design_review.rst`.

## Results

Every figure below comes from one run of `.ci/run` (that is, `make test`: `signoff run` on both configurations, then `make compare` and `make cost`) on a clean clone of commit 7d21d81 with an empty HOME and a read-only copy of the shared folder beside it, started on 2026-12-26 at 10:55 UTC on 8 otherwise idle cores of an AMD EPYC machine. It ended with SIGNOFF PASS for the core's configuration and SIGNOFF OPEN for the loop's, where every row that failed is on the pending list, and exited 0 after 48 min 48 s, 231.6 CPU-minutes and 322.3 units of the fixed deck (Simulation cost below). The commits after it change only comments and documents. The ring core is its extracted layout in every oscillator, supply, loop, model, pump and divider figure (marked extracted), simulated as Magic's netlist with its parallel fingers combined (Layout below). The other blocks are schematics with junction areas and estimated wire loads. Figures marked model come from the sampled loop model fed by block simulations that the model bench made in the same run at the same corner, and RTL means the logic in Icarus under cocotb. The slow corner is ss, 1.14 V, 125 C and the fast corner ff, 1.26 V, -40 C, each with the matching resistor and capacitor corners.

Against the clean-clone run of 8440181 started on 2026-12-25 at 18:55 UTC, the run before the pump's reference hold, the block and model figures move by little: the supply figures by up to 0.007 %/%, the pump's slopes by up to 0.3 of a point and its spur by up to 0.4 dB, and the closed loop's settling by one to three reference cycles and its overshoot by up to 14 ps. The lock and relock times, bandwidths, phase margins and jitter are the same. The oscillator, supply and pump benches hold the pump, whose input for the band current changed with the hold.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| core_range_high, band 15 at 0.91 V, core alone (MHz) | at least 480 | 762.7 | 631.6 | 896.4 | extracted | met |
| range_low, band 0 at the VC_LOW trip point (MHz) | at most 320 | 222.0 | 202.4 | 252.6 | extracted | met |
| range_high, band 15 at the VC_HIGH trip point (MHz) | at least 480 | 756.5 | 631.8 | 872.9 | extracted | met |
| band_overlap, least overlap of adjacent bands (%) | at least 10 | 25.0 | 14.6 | 26.5 | extracted | met |
| static_320, worst of its settings (%/%) | at most 0.15 | 0.056 | 0.102 | 0.074 | extracted | met |
| static_400, worst of its settings (%/%) | at most 0.15 | 0.067 | 0.125 | 0.087 | extracted | met |
| static_480, worst of its settings (%/%) | at most 0.15 | 0.076 | 0.147 | 0.093 | extracted | met |
| dynamic_320, worst of its settings (%/%) | at most 0.25 | 0.218 | 0.046 | 0.368 | extracted | missed at fast |
| dynamic_400, worst of its settings (%/%) | at most 0.25 | 0.030 | 0.137 | 0.182 | extracted | met |
| dynamic_480, worst of its settings (%/%) | at most 0.25 | 0.143 | 0.242 | 0.101 | extracted | met |
| divider_speed, margin over the ring's top (%) | at least 10 | 120 | 120 | 120 | extracted | met |
| bias_startup, settling after the supply ramp (us) | at most 2 | 0.093 | 0.173 | 0 | schematic | met |
| bandwidth_low, least loop bandwidth (MHz) | at least 1 | 1.31 | 1.21 | 1.45 | model, extracted | met |
| bandwidth_high, greatest loop bandwidth (MHz) | at most 3 | 2.13 | 2.24 | 2.35 | model, extracted | met |
| phase_margin, least phase margin (deg) | at least 50 | 67.7 | 67.6 | 66.8 | model, extracted | met |
| lock_time, lock from reset, worst ratio (us) | at most 10 | 6.58 | 6.88 | 6.73 | model and RTL | met |
| relock_time, relock after 100 us of standby (us) | at most 2 | 1.30 | 1.20 | 1.30 | model and RTL | met |
| jitter, 10 kHz to 20 MHz, an estimate (ps rms) | at most 15 | 66 | 78 | 57 | model, estimate, extracted | missed at every corner |
| lock_typical and lock_corners, closed loop locked | 1 | 1 | 1 | 1 | extracted | met |
| power in lock at 480 MHz (mW) | at most 20 | 3.27 | | | extracted | met |
| agree_peak, overshoot, model against transistors (%) | at most 20 | 3.9 | 16.7 | 4.6 | model and extracted | met |
| agree_settle, settling, model against transistors (%) | at most 20 | 9.3 | 7.7 | 5.4 | model and extracted | met |
| pump_slope_min, the pump's least charge slope over its DC current (%) | at least 95 | 96.0 | 91.9 | 95.1 | extracted core, schematic pump | missed at slow |
| pump_slope_max, the pump's greatest charge slope over its DC current (%) | at most 105 | 117.5 | 134.2 | 107.9 | extracted core, schematic pump | missed at every corner |
| pump_ratio, up current at code 3 over four times IBAND_CP (%) | 97 to 103 | 98.8 | 99.2 | 98.2 | extracted core, schematic pump | met |
| wake_relock, relock after 100 us of standby on transistors, N = 12 (us) | at most 2 | 1.175 | 1.175 | 1.425 | extracted | met |
| wake_lock_held, that lock held to the end of the run | 1 | 1 | 1 | 1 | extracted | met |
| wake_pump_min and wake_pump_max, pump current in the microsecond after a wake over its DC current (%) | 90 to 110 | 96.6 to 102.8 | 94.2 to 100.8 | 98.5 to 105.7 | extracted core, schematic pump | met |
| logic_bench, failed cases of the logic bench | 0 | 0 | | | RTL | met |
| logic_reset, outputs unknown after reset | 0 | 0 | | | RTL | met |
| logic_routed, violations after detailed routing | 0 | 0 | | | routed layout | met |
| logic_setup_slow and logic_hold_slow, slow Liberty corner, 5% derate (ns) | at least 0 | 0.964, 0.178 | | | routed layout | met |
| logic_setup_fast and logic_hold_fast, fast Liberty corner, 5% derate (ns) | at least 0 | 2.014, 0.048 | | | routed layout | met |
| reference_spur, stretch (dBc) | at most -35 | -61.4 | -60.5 | -73.5 | extracted | printed |
| duty_cycle, stretch, 30 mismatch samples, the buffer's mismatch alone, driven by an ideal ring; with the ring's mismatch too, the duty cycle fails 47 to 53% (%) | 47 to 53 | 48.50 to 52.01 | | | schematic | printed |

- pump_slope_min, pump_slope_max and pump_ratio are the project's own rows for the pump's charge per cycle and its copy of the reference current, beside the specification's. The wake rows are the project's own too: relock_time judges relock in the model, and the wake bench runs it on transistors, from 100 us of standby through the logic's wake at N = 12 in the band for 480 MHz, judged by the lock detector's rule (`doc/notes/loop.md`, Relock after standby). The model bench measures the pump's current after a wake and feeds it to the model's relock (`doc/notes/pump.md`, Pump after a wake).
- The divider margin of 120% is the top of the divider bench's frequency search, so the true margin is at least that.
- The jitter is an estimate from simulated sensitivities and device noise (the impulse sensitivity function from charge kicks and .noise at the cycle's bias points), shaped by the model's closed loop. ngspice's devices are silent in transient, so no noiseless run is read as jitter. The bias current's noise through the band DAC carries 86.4 to 92.1% of it at the three corners (`doc/notes/jitter.md`).
- Range and overlap count only control voltages between the VC_LOW and VC_HIGH trip points that the oscillator bench simulates on the real bias and pump at each corner: 0.746 to 0.904 V at tt, 0.785 to 0.948 V at slow and 0.700 to 0.836 V at fast.
- The logic's timing rows come from the flow bench, which takes the logic through the kit's stock OpenROAD flow to a routed layout of 1933 cells and times it with the flow's extracted parasitics at the kit's slow and fast Liberty corners, one at a time (`doc/logic.md`, Flow).
- The logic bench ran 28 cases (lock at every ratio on the slow, typical and fast parameter sets, the failure and standby cases); its cases and the timing of each sequence are in `doc/logic.md`.

### Supply rows at each setting

The supply bench holds each target at two settings: the highest band that reaches it inside the control window and the lowest, each at the control voltage that gives the target in a run at the corner's supply. The window runs from VC_LOW's trip on a falling control voltage to VC_HIGH's trip on a rising one, as the bench finds them at its corner, so it is a little wider than the trip points above. A row's figure is the worst of its two settings. Where one band alone reaches a target inside the window, both settings are that band. Each cell gives the band, the control voltage, and the static and dynamic figures in %/% (extracted core).

| Setting | tt | slow | fast |
|---|---|---|---|
| window (V) | 0.737 to 0.913 | 0.774 to 0.950 | 0.700 to 0.844 |
| 320 MHz, highest band | 2, 0.799 V, 0.053, 0.131 | 3, 0.859 V, 0.102, 0.046 | 1, 0.748 V, 0.074, 0.292 |
| 320 MHz, lowest band | 1, 0.908 V, 0.056, 0.218 | 3, 0.859 V, 0.102, 0.046 | 0, 0.840 V, 0.036, 0.368 |
| 400 MHz, highest band | 4, 0.820 V, 0.067, 0.030 | 6, 0.825 V, 0.124, 0.137 | 3, 0.735 V, 0.087, 0.131 |
| 400 MHz, lowest band | 4, 0.820 V, 0.067, 0.030 | 5, 0.949 V, 0.125, 0.099 | 2, 0.827 V, 0.060, 0.182 |
| 480 MHz, highest band | 7, 0.749 V, 0.073, 0.143 | 9, 0.823 V, 0.146, 0.242 | 5, 0.731 V, 0.093, 0.101 |
| 480 MHz, lowest band | 6, 0.857 V, 0.076, 0.097 | 8, 0.947 V, 0.147, 0.210 | 4, 0.823 V, 0.068, 0.070 |
| ring current, greatest at the 480 MHz settings (mA) | 2.15 | 2.39 | 1.98 |

- At tt band 3 also reaches 400 MHz by its staircase, but the run at the corner's supply put its control voltage at 0.930 V, outside the window, so band 4 holds both ends.
- dynamic_320 misses at fast at both settings. At tt the lowest band for 320 MHz reads 0.218 against 0.131 in the highest.
- static_480 and dynamic_480 at slow hold with 0.003 and 0.008 %/% to spare.

### Closed loop

The closed loop on transistors starts at ratio 12 from the band and control voltage that its own oscillator runs give for 480 MHz, with the first reference edge 1 ns ahead of the first feedback edge, at pump code 3. Lock means the phase error at the detector settles within 20 ps and holds for 20 reference cycles, and the run stops there (checked every 4 cycles from cycle 40, at most 120 cycles). The loop bench then runs the model through the same step, ended by the same stop rule, on block runs that it makes at the same corner: the preset band's staircase scaled through a 300 ns held run at the exact preset, the pump's DC currents, leakage and charge curve with its reset delay, the filter and the controller pole. No figure of the closed-loop run feeds the model, which starts at the 1.000 ns step.

| Loop figure, extracted core | tt | slow | fast |
|---|---|---|---|
| band, control voltage at lock (V) | 7, 0.748 | 9, 0.822 | 4, 0.822 |
| oscillator gain at the preset (MHz/V) | 300 | 202 | 418 |
| reference cycles until the run stopped | 64 | 72 | 60 |
| settling to 20 ps after the 1 ns step, transistors and model (us) | 1.075, 1.175 | 1.300, 1.200 | 0.925, 0.975 |
| overshoot past the final error, transistors and model (ps) | 143, 138 | 144, 120 | 142, 135 |
| final phase error, the static offset (ps) | -79.3 | -110.5 | -30.3 |

The model's overshoot is low at slow and fast, where the staircase reads the gain above the preset 6 to 9% high against held runs (`doc/notes/loop.md`, Model agreement). The static offset comes from the pump's charge at zero error, 1.9 (tt), 3.4 (slow) and 0.2 fC (fast) in the pump bench of the same run, which the loop balances with an early feedback edge. The model carries it through the measured charge curve.

### Not met

The rows still missed and the plan's block targets not met are listed in `signoff/pending` with their causes.

- dynamic_320 misses at fast on the extracted core, 0.368 in band 0 at 0.840 V and 0.292 in band 1 at 0.748 V. The couplings of the controllers' nets slow the swing loop's answer to the supply tone (`doc/notes/layout.md`, Controller nets).
- jitter misses at every corner, an estimate dominated by the bias block's noise through the band DAC (`doc/notes/jitter.md`). The white part of its ring share, from the impulse sensitivity, stands 2.8 dB above free-running rings with seeded noise currents at tt, and the reference path alone carries 46 to 55 Hz/rtHz of white frequency noise against the plan's 14 (development runs of `make noise-transient` and `make reference-noise` on 2026-12-24, outside CI, extracted core).
- pump_slope_min misses at slow and pump_slope_max at every corner. Near balance the charge of a 20 to 50 ps error runs off the DC current, from the switches' feedthrough and a dummy node that the buffer does not hold while one side pumps alone (`doc/notes/pump.md`, Not met).
- At the crossings, which `make crossings` runs outside CI on the extracted core, range_low misses at ff, 1.14 V and 125 C (338.1 MHz), band_overlap misses at ss, 1.14 V and 125 C with bcs passives, static_400 and static_480 at ff, 1.26 V and -40 C with wcs passives, and dynamic_400 and dynamic_480 at ss, 1.14 V and -40 C (`doc/notes/crossings.md`). That run was made before the pump and its reference changed, and at one setting per target, and has not been repeated.
- At ff, 1.26 V and 125 C, a crossing that `make crossings` does not run, range_low fails too, since band 0 at VC_LOW's trip stays just above 320 MHz, and dynamic_400 fails in both bands that reach 400 MHz inside the window while dynamic_480 holds. At both hot fast crossings N = 8 ends just below VC_LOW's trip with cal_fail, and relock after standby goes through a new search, so relock_time fails there too.
- The kit's antenna deck, which signoff does not run, flags nine gates on the core's ports RING_EN and BAND0 to BAND2, which have no protection diode in the core (`make antenna`, outside CI, `doc/notes/layout.md`, Antenna).

The ring core's folded, degenerated V-to-I meets every static row at every setting on the extracted core. Its reference current still follows the supply by 4.3 to 4.9%, since the band DAC and the returned tuning current sink on V1 (design review findings 14 to 16 and 19).

## Ring without controllers

`analog/ring_plain.spice` is the same four stages with the same reference path, its tails on a fixed mirror of the reference current and its load gates on a fixed voltage, for comparison only (`doc/notes/ring_plain.md`). `make compare`, the last step of `make test` in the run named above, ran its bench at tt, slow and fast side by side in 2.5 minutes and printed its figures beside the compensated ring's (schematic of the plain ring, extracted core for the compensated one). The plain ring is held at one setting per target, the compensated ring's supply figures are the worst of its two. At tt the plain ring reaches 320 to 480 MHz and follows the supply about a hundred times more steeply.

| tt | compensated | plain |
|---|---|---|
| static sensitivity at 320, 400, 480 MHz (%/%) | 0.056, 0.067, 0.076 | 16.5, 18.2, 18.3 over 1.14 to 1.20 V, since it does not swing at 1.26 V |
| dynamic sensitivity at 320, 400, 480 MHz (%/%) | 0.218, 0.030, 0.143 | 13.4, 12.5, 12.3 |
| ring current at the 480 MHz settings (mA) | 2.15 | 1.30 |

At slow every band of the plain ring runs between 73 and 93 MHz and at fast between 868 and 1053 MHz, so it reaches none of the three targets there. Without the swing loop the loads' overdrive follows the supply and the process, and more tail current mostly raises the swing rather than the speed.

## Layout

The ring core with both controllers is drawn by `layout/vco_core.py`, a klayout.db script that places the kit's device cells and draws its own wires. It is 30141 um2 (198.6 by 151.8 um) in the core's sign-off run above, which finds no DRC error in the kit's main and extra-rules KLayout decks and an LVS match. `make lvs-klayout` matches it in the kit's KLayout LVS too (run started 2026-12-25 17:59 UTC). Signoff runs no density rule on the core, which is not marked for them, and no antenna rule. `make antenna` runs the kit's antenna deck in their place and flags nine gates on the ports RING_EN and BAND0 to BAND2 (layout notes, Antenna). The extracted ring runs at 0.92 to 0.95 of its schematic, a step that comes from the kit model's treatment of fingers rather than from the wiring. The loop configuration simulates Magic's netlist with each set of parallel fingers joined into one instance with a multiplier (`layout/combine_fingers.py`, run by `make extracted`), which signoff matches to the schematic as the project's own extraction. `doc/notes/layout.md` has the floorplan, the extracted core against its schematic and the combined netlist against Magic's.

![Core layout](doc/plots/vco_core_layout.png)

## Sign-off

`signoff` is a tool this project needs; it is installed on the project's machines and is not part of this repository. `make test` runs it on two configurations and then `make compare` and `make cost`. `make compare` runs the plain ring's bench at the three corners with `signoff sim` (no row judges it, so `signoff run` leaves it out) and prints its figures beside the compensated ring's. `signoff/vco_core.toml` holds the drawn core: DRC with the kit's main and extra-rules KLayout decks, without its density and antenna rules, LVS, extraction, and the locked row core_range_high on the extracted core alone. `signoff/pll.toml` runs every loop and block bench at the typical, slow and fast corners with the extracted core in place of its schematic, and holds each figure to the locked limits in `signoff/pll.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Four faults are planted, each a patch under `tests/faults/` applied to a copy of the project:

| Fault | Configuration | Check or row it must fail |
|---|---|---|
| V4 without its supply tracking (`v4_fixed.patch`) | pll | any of static_320, static_400 and static_480 that holds without it |
| pump DAC bits ICP0 and ICP2 swapped (`pump_dac_bits.patch`) | pll | bandwidth_high, a row of the model |
| band search comparison inverted (`band_search.patch`) | pll | logic_bench |
| one via missing on the core's IBAND_CP wire (`missing_contact.patch`) | vco_core | lvs |

## Set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD and OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME`, `signoff` on the PATH, KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog, Yosys with its built-in `read_slang`, and Python 3.11 with the packages in `requirements.txt` (cocotb among them).

| Command | What it does |
|---|---|
| `make` | the loop model bench at typical, then its results table, exiting with the status of `signoff sim`, which is not zero while a row misses, as jitter does at typical (7 min 44 s on a fresh clone with the extraction, on the machine of the run above) |
| `make loop` | closed loop on transistors at typical, then its results table, exiting with the status of `signoff sim` (about 15 minutes) |
| `make test` | synthesis check of the logic, unit tests of the measurement and model code, `signoff run` on every configuration, then `make compare` and `make cost` |
| `make compare` | the plain ring's bench at tt, slow and fast, then its figures beside the compensated ring's from the last sign-off run |
| `make cost` | each bench's ngspice CPU time at each corner in the last sign-off and comparison runs, from the time record that every run writes beside its log, and the whole in units of a fixed deck that it times three times, failing over 400 units |
| `make osc`, `make supply`, `make pump`, `make wake`, `make bias`, `make divider`, `make buffer`, `make logic` | one bench at typical, with the extracted core built first where the bench holds it |
| `make flow` | the logic through the kit's OpenROAD flow, routed and timed at the slow and fast Liberty corners (about 4 minutes) |
| `make rtl` | synthesis of the logic with Yosys, failing on any error or latch |
| `make gds` | the core's layout, `build/gds/vco_core.gds`, and its picture |
| `make extracted` | the core extracted by signoff into `build/extracted/`, and its copy with combined fingers in `build/combined/` that the loop configuration and benches run by hand simulate |
| `make core` | the drawn core alone at typical (core_range_high) |
| `make lvs-klayout` | the kit's own KLayout LVS of the core, outside CI |
| `make antenna` | the kit's KLayout antenna deck on the core, which signoff does not run, outside CI |
| `make cases` | the model bench's parameter sets at tt, slow and fast on the extracted core, written to `tests/cases/` for the logic bench |
| `make noise` | the jitter estimate at typical and its phase-noise plot |
| `make reference-noise` | the white frequency noise of the bias and reference path at each corner's worst setting, with its shares by device, outside CI |
| `make noise-transient` | free-running rings at typical with seeded noise currents against the ISF estimate's white part, outside CI |
| `make crossings` | each block's shortest bench at the four crossings on the extracted core, outside CI (results in `doc/notes/crossings.md`) |
| `make temperature-ramp` | a locked model run while the temperature ramps from -40 to 125 C, outside CI |
| `make plots` | the lock transient and the band curves, from the last typical runs |

`.ci/run` installs what the tests need and calls `make test`.

## Simulation cost

`make cost` counts the ngspice CPU time of the sign-off run's rows and faults and of the plain ring's comparison in units of a fixed deck, a ring of 31 kit inverters, timed three times after them (`doc/notes/simulation_cost.md`). The run named above took 48 min 48 s on 8 cores, 231.6 CPU-minutes for the whole of `.ci/run`, and 322.3 units against the budget of 400. Its 528 ngspice runs were each made in their own bench's folder.

## Plots

![Lock transient](doc/plots/lock_transient.png)

![Band curves](doc/plots/tuning_curves.png)

The lock transient and the band curves come from the typical runs of the loop and oscillator benches in the sign-off run named above (`python3 -m pllbench.plots` on that clone's run folders, extracted core). The band curves drew the same as in the run of 8440181, and the lock transient moved within a few picoseconds.

![Phase noise by source](doc/plots/phase_noise.png)

The phase noise by source is an estimate at typical from one run of `make noise` on the previous landing's parameter set (schematic sensitivities and device noise, shaped by the model), in the worst setting of the accepted codes. It has not been redrawn on the extracted core.
