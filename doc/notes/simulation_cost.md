# Simulation cost

CI runs `.ci/run` on 8 cores and aims at 30 minutes. Its cost is counted in units of a fixed deck, since the same benches took 107 to 257 CPU-minutes on the machines of the runs below and one deck moved by half within two hours on one machine. The whole count stays within 400 units.

## How we count

- Every ngspice run writes its own CPU time, user plus system from the wait on its process, in NAME.time beside its log (`pllbench.spice.run`).
- `make cost`, the last step of `make test`, sums these bench by bench and corner by corner over the sign-off run of the loop configuration (rows and faults) and the plain ring's comparison. A deck without a time record of its own fails it, so no run can be taken from another bench's folder.
- It then runs the fixed deck three times, one after another, and takes the least CPU time as one unit. The deck is a ring of 31 sg13g2_inv_1 cells from the kit's standard-cell netlist, 200 ns at tt on KLU with the trapezoidal rule and a 5 ps step (`pllbench.cost.unit_deck`). No design change touches it.
- It prints the count as `cost_units` and fails when it exceeds 400.
- OpenROAD, Icarus, Python and signoff itself are outside the count. So are the core's configuration and its extraction, which run no ngspice deck of the project's.

## The run the README names

`.ci/run` on a clean clone of commit 8440181 with an empty HOME, started on 2026-12-25 at 18:55 UTC on 8 otherwise idle cores of an Intel Xeon machine at 2.6 GHz, exited 0 after 38 min 38 s and 170.3 CPU-minutes (user 10177 s, system 43 s, from `/usr/bin/time`). The loop configuration's rows took 1242 s and its three faults 796 s. The run stays inside the review's bound of 45 minutes on 8 otherwise idle cores but misses the aim of 30 minutes, most of it the loop bench's closed loop at three corners and the model bench rerun under the pump DAC fault. `make cost` printed this table, in CPU seconds by corner.

| Phase | Bench | tt (s) | slow (s) | fast (s) | CPU-minutes | Units |
|---|---|---|---|---|---|---|
| rows | loop | 924 | 956 | 967 | 47.5 | 89.3 |
| rows | model | 528 | 463 | 569 | 26.0 | 49.0 |
| rows | supply | 296 | 274 | 345 | 15.2 | 28.7 |
| rows | pump | 143 | 144 | 175 | 7.7 | 14.5 |
| rows | osc | 150 | 127 | 170 | 7.4 | 14.0 |
| rows | divider | 44 | 43 | 46 | 2.2 | 4.1 |
| rows | buffer | 61 | | | 1.0 | 1.9 |
| rows | bias | 1 | 1 | 1 | 0.1 | 0.1 |
| fault pump_dac_bits | model | 559 | 519 | 550 | 27.1 | 51.1 |
| fault v4_fixed | supply | 331 | 254 | 401 | 16.4 | 30.9 |
| compare | plain | 174 | 112 | 91 | 6.3 | 11.8 |
| all | | | | | 157.0 | 295.4 |

- The fixed deck took 35.1, 31.9 and 32.7 CPU-seconds, so one unit was 31.9 s.
- The buffer bench's figure is the sum of its 30 mismatch samples.
- The 499 ngspice runs were each timed in their own bench's folder, and none was taken from another bench.
- The rest of the 170.3 CPU-minutes, about 13, went to OpenROAD, Icarus, Python, synthesis, the unit tests, the core's layout and extraction, and signoff itself.

Three changes of that commit added simulation. The first and third come from the same run and from development runs of the loop bench on the same machine, the second from the design review's estimate (Review of the sign-off cost landings, finding 65), since no run of the tree before them was counted in units.

| Change | Added units |
|---|---|
| the pump DAC fault aimed at bandwidth_high, rerunning the model bench at three corners in place of the pump bench | 51.1, less the pump bench's rerun, which costs about what its rows cost (14.5) |
| every bench makes each run it reads, where 27 runs were taken from another bench before | about 16 |
| the loop bench's own band staircase, held run and pump sweeps for the model of the step | 5.3 (168 s over three corners) |

The same review put the tree before these changes at about 225 units.

## Earlier runs

Each run below is `.ci/run` on a clean clone with an empty HOME, timed with `/usr/bin/time`, with CPU time as user plus system. Their benches shared runs from 1b0e29d on, and no fixed deck was timed in them.

| Commit | Machine | Started (UTC) | Cores | Wall time | CPU-minutes |
|---|---|---|---|---|---|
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
