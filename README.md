# mauve-lock

mauve-lock is an integer-N charge-pump clock generator for a system on chip in IHP SG13G2 1.2 V CMOS. It multiplies a 40 MHz reference by N = 8 to 12 and delivers 320 to 480 MHz from a 1.14 to 1.26 V supply that it shares with busy digital blocks, from -40 to 125 C. Its four-stage differential ring oscillator carries the replica bias-current controller and the voltage-swing controller of "Supply Noise Insensitive Ring VCO with On-Chip Adaptive Bias-Current and Voltage-Swing Control" (Park and Choi, IEEE ISCAS 2011, Section II), carried from 0.13 um to this kit. Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, rppd and cap_cmim.

This landing holds the whole loop on transistors, locking at the typical corner. The control logic, the sampled loop model, the drawn ring core and the datasheet are not built yet; `signoff/pending` lists them with every row that is not met.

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
                                                                                     | 3 x 2/3 |
 BIAS: beta multiplier on rppd with a CTAT share, 10 uA to the ring and the pump,     +---------+
       VMID and the two window references
```

| Block | File | Devices |
|---|---|---|
| bias | `analog/bias.spice` | beta multiplier with CTAT share and start-up |
| vco_core | `analog/vco_core.spice` | ring, current and swing controllers, band DAC, V-to-I |
| vco_buffer | `analog/vco_buffer.spice` | differential to CMOS, CLK_DIV and CLK_OUT |
| div23, divider | `analog/div23.spice`, `analog/divider.spice` | three TSPC 2/3 cells, N = 8 + RATIO |
| pfd | `analog/pfd.spice` | NAND tristate detector with phase-window flags |
| charge_pump | `analog/charge_pump.spice` | current steering, dummy-node buffer, VC_LOW and VC_HIGH |
| loop_filter | `analog/loop_filter.spice` | R_f 13 kohm, C1 51 pF, C2 2 pF |
| pll_analog | `analog/pll_analog.spice` | the analog top with estimated wire loads |

Design notes and the failures met on the way are in `doc/notes/`, and the review findings with their coverage in `doc/design_review.rst`.

## Results

All figures come from one run of `signoff run signoff/pll.toml` on 2026-12-21, on schematics with junction areas and estimated wire loads (no extracted layout). Rows of the model, the logic and the flow have no bench yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| range_low, band 0 at the VC_LOW trip point (MHz) | at most 320 | 239.5 | 191.8 | 291.1 | met |
| range_high, band 15 at the VC_HIGH trip point (MHz) | at least 480 | 817.0 | 661.8 | 989.1 | met |
| band_overlap, least overlap of adjacent bands (%) | at least 10 | 15.7 | -33.0 | 26.5 | missed at slow |
| static_320 (%/%) | at most 0.15 | 0.113 | 0.219 | 0.248 | missed at slow and fast |
| static_400 (%/%) | at most 0.15 | 0.131 | 0.117 | 0.145 | met |
| static_480 (%/%) | at most 0.15 | 0.220 | 0.135 | 0.114 | missed at tt |
| dynamic_320 (%/%) | at most 0.25 | 0.193 | 0.291 | 0.384 | missed at slow and fast |
| dynamic_400 (%/%) | at most 0.25 | 0.143 | 0.173 | 0.257 | missed at fast |
| dynamic_480 (%/%) | at most 0.25 | 0.146 | 0.171 | 0.161 | met |
| lock_typical and lock_corners, closed loop on transistors | locked | 1 | 1 | 1 | met |
| power in lock at 480 MHz (mW) | at most 20 | 2.96 | | | met |

The oscillator rows come from the oscillator bench (`pllbench/osc.py`) and the loop rows from the loop bench (`pllbench/loop.py`). The slow corner is ss, 1.14 V, 125 C and the fast corner ff, 1.26 V, -40 C, each with the matching resistor and capacitor corners. Range and overlap count only control voltages between the VC_LOW and VC_HIGH trip points that the bench simulates on the real bias and pump at each corner (0.746 to 0.904 V at tt, 0.785 to 0.948 V at slow, 0.700 to 0.836 V at fast). The planted fault, V4 without its supply tracking, raises static_400 to 0.790 at tt, 1.047 at slow and 0.914 at fast in the same sign-off run, so the row fails and the fault is caught.

The closed loop starts from the band and control voltage that its own oscillator runs give for 480 MHz, with the first reference edge 1 ns ahead of the first feedback edge. Lock means the phase error at the detector settles within 20 ps and holds for 20 reference cycles.

| Loop figure | tt | slow | fast |
|---|---|---|---|
| band, control voltage at lock (V) | 5, 0.852 | 8, 0.901 | 3, 0.781 |
| oscillator gain at the preset (MHz/V) | 296 | 148 | 513 |
| settling to 20 ps after the 1 ns step (us) | 2.05 | 1.85 | 1.38 |
| peak phase error (ps) | 984 | 992 | 986 |
| final phase error (ps) | -10.9 | -22.6 | -3.2 |

## Sign-off

`signoff` is a tool this project needs; it is installed on the project's machines and is not part of this repository. It runs every bench at the typical, slow and fast corners, holds each figure to the locked limits in `signoff/pll.limits.toml` and plants the faults listed in `signoff/pll.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and that is the state of this landing.

## Set-up

The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff` on the PATH, and Python 3.11 with the packages in `requirements.txt`.

| Command | What it does |
|---|---|
| `make` | closed loop on transistors at typical, then the results table |
| `make test` | unit tests of the measurement code, then `signoff run` on every configuration |
| `make osc` | the oscillator bench at typical |
| `make plots` | the two plots below, from the last typical runs |

`.ci/run` installs what the tests need and calls `make test`.

## Simulation cost

The loop run's wall time over its time points was 17.7 ms a step at tt in the sign-off run above (17.3 at slow, 18.0 at fast), with 506 MOS devices in the analog top. The loop bench took about 30 minutes a corner, the oscillator bench about 7, and the whole `signoff run` 37 minutes on 8 cores. `.ci/run` on a clean clone with an empty HOME took 22 minutes 27 seconds on the same 8-core machine with nothing else running (30 minutes 12 seconds in an earlier run beside other work) and ended `SIGNOFF OPEN`, with the same figures.

## Plots

![Lock transient](doc/plots/lock_transient.png)

![Band curves](doc/plots/tuning_curves.png)

Both plots come from the typical runs of the sign-off run named above (schematic).
