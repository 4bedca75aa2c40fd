# Simulation cost

CI runs `.ci/run` on 8 cores and aims at 30 minutes. Its cost is counted in units of a fixed deck, since the same benches took 107 to 257 CPU-minutes on the machines of the runs below and one deck moved by half within two hours on one machine. The whole count stays within 400 units.

## How we count

- Every ngspice run writes its own CPU time, user plus system from the wait on its process, in NAME.time beside its log (`pllbench.spice.run`).
- `make cost`, the last step of `make test`, sums these bench by bench and corner by corner over the sign-off run of the loop configuration (rows and faults) and the plain ring's comparison. A deck without a time record of its own fails it, so no run can be taken from another bench's folder.
- It then runs the fixed deck three times, one after another, and takes the least CPU time as one unit. The deck is a ring of 31 sg13g2_inv_1 cells from the kit's standard-cell netlist, 200 ns at tt on KLU with the trapezoidal rule and a 5 ps step (`pllbench.cost.unit_deck`). No design change touches it.
- It prints the count as `cost_units` and fails when it exceeds 400.
- OpenROAD, Icarus, Python and signoff itself are outside the count. So are the core's configuration and its extraction, which run no ngspice deck of the project's.

## The run the README names

`.ci/run` on a clean clone of commit 7d21d81 with an empty HOME, started on 2026-12-26 at 10:55 UTC on 8 otherwise idle cores of an AMD EPYC machine, exited 0 after 48 min 48 s and 231.6 CPU-minutes (user 13813 s, system 82 s, from `/usr/bin/time`). The loop configuration's rows took 1595 s and its three faults 994 s. The run misses the aim of 30 minutes, most of it the loop bench's and the wake bench's closed loops at three corners and the model bench rerun under the pump DAC fault. `make cost` printed this table, in CPU seconds by corner.

| Phase | Bench | tt (s) | slow (s) | fast (s) | CPU-minutes | Units |
|---|---|---|---|---|---|---|
| rows | loop | 996 | 1019 | 1017 | 50.5 | 75.6 |
| rows | wake | 573 | 688 | 780 | 34.0 | 50.8 |
| rows | model | 682 | 618 | 721 | 33.7 | 50.3 |
| rows | supply | 381 | 352 | 439 | 19.5 | 29.2 |
| rows | osc | 188 | 169 | 218 | 9.6 | 14.3 |
| rows | pump | 172 | 138 | 166 | 8.0 | 11.9 |
| rows | divider | 60 | 56 | 60 | 2.9 | 4.4 |
| rows | buffer | 75 | | | 1.3 | 1.9 |
| rows | bias | 2 | 2 | 2 | 0.1 | 0.1 |
| fault pump_dac_bits | model | 662 | 609 | 657 | 32.1 | 48.0 |
| fault v4_fixed | supply | 319 | 235 | 456 | 16.8 | 25.2 |
| compare | plain | 186 | 133 | 102 | 7.0 | 10.5 |
| all | | | | | 215.5 | 322.3 |

- The fixed deck took 56.4, 41.1 and 40.1 CPU-seconds, so one unit was 40.1 s.
- The buffer bench's figure is the sum of its 30 mismatch samples.
- The 528 ngspice runs were each timed in their own bench's folder, and none was taken from another bench.
- The rest of the 231.6 CPU-minutes, about 16, went to OpenROAD, Icarus, Python, synthesis, the unit tests, the core's layout and extraction, and signoff itself.

Against the run of 8440181 below, this commit added the wake bench, 50.8 units, and the model bench's two runs of the pump through a wake at each corner, which its rows and the pump DAC fault's rerun both make. The wake bench's closed loop from the standby state holds the loop bench's 40 ps step and stops once the loop has settled, which it did 1.2 to 1.6 us after the wake.

## Earlier runs

Each run below is `.ci/run` on a clean clone with an empty HOME, timed with `/usr/bin/time`, with CPU time as user plus system. The benches shared runs from 1b0e29d to 70dbcef, and a fixed deck was timed from 8440181 on.

| Commit | Machine | Started (UTC) | Cores | Wall time | CPU-minutes |
|---|---|---|---|---|---|
| 8440181 | Intel Xeon at 2.6 GHz, otherwise idle | 2026-12-25 18:55 | 8 | 38 min 38 s | 170.3, 295.4 units of a 31.9 s deck |
| 1486cd5 | earlier, other jobs beside | 2026-12-24 16:38 | 8 | 32 min | 175.5 |
| 1486cd5 | earlier, other jobs beside | 2026-12-24 17:14 | 2 | 83 min 24 s | 165.7 |
| 4a5848d | earlier, otherwise idle | 2026-12-25 00:28 | 8 | 25 min 53 s | 133.7 |
| 5ddc9ea | AMD EPYC at 2.0 GHz, otherwise idle | 2026-12-25 03:34 | 8 | 44 min 27 s | 254.1 |
| 5ddc9ea | same | 2026-12-25 04:32 | 2 | 130 min 18 s | 257.3 |
| 1b0e29d | same | 2026-12-25 13:14 | 8 | 45 min 29 s | 245.4 |
| 1b0e29d | same | 2026-12-25 14:00 | 2 | 107 min 59 s | 213.5 |

On the EPYC machine the model bench's probe deck at tt took 9.9 to 16.1 CPU-seconds at different times of one day with nothing beside it, so those CPU-minute figures say as much about the machine as about the benches.

## Levers taken

- Transient decks solve on KLU, 14% quicker than Sparse 1.3 on the oscillator's tone deck with the same figures (core notes, Solver).
- The supply rows have a bench of their own, so the V4 fault reruns only that bench.
- The oscillator decks drive only the divider's first cell with the second cell's clock gates as its load, which took 21 to 73% of the CPU off the benches that hold them (core notes, Divider load). The supply bench's band chains stop above every target.

Two levers were tried and taken out again.

- Each run waited for a core of its own (f11766a). That lowered neither CPU nor wall time.
- Benches of one sign-off run shared a run of the same deck (1b0e29d), 27 of 414 runs. A bench's figure then rested on a run made in another bench's folder under another bench's limits, which the benches may not do, so every bench again makes each run that it reads.
