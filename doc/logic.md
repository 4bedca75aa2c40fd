# Control logic

The control logic starts the loop, finds the band, watches lock and puts the loop in standby. It is synthesisable SystemVerilog in `rtl/`, one module a file, with `pll_logic` at the top. Everything but the APB registers and the CNT counter runs on the 40 MHz reference (REF). One sequencer drives three parts: the band search, the band tracker that moves the band in lock, and the lock detector.

## Ports

| Port | Direction | Domain | Meaning |
|---|---|---|---|
| ref_clk | input | REF | 40 MHz reference |
| rst_n | input | any | Reset, asserted at any time, released through a synchroniser in each domain |
| band[3:0] | output | REF | Band code to the ring |
| ratio[2:0] | output | REF | N - 8 to the divider, changed only while the divider is held |
| icp[2:0] | output | REF | Pump code, k = ICP + 1 |
| ring_en, pump_en, preset, div_rstb | output | REF | Analog enables, see the state table |
| cnt | input | CNT | Second 2/3 cell output, counted on rising edges |
| ph_early, ph_late | input | async | Detector window flags |
| vc_low, vc_high | input | async | Control voltage comparators |
| pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | input | pclk | APB |
| prdata[31:0], pready, pslverr | output | pclk | APB, no wait states |
| lock | output | REF | Loop locked |
| loss_of_lock | output | REF | Sticky, set by every loss of lock |
| cal_fail | output | REF | Band search or band move failed, cleared when a search starts |

Every output is driven by a flop with an asynchronous reset, except prdata, pready and pslverr, which decode the APB inputs and registers.

## Clock domains

The three clocks are asynchronous to each other. `flow/pll_logic.sdc` declares them (REF 25 ns, CNT 2.857 ns, pclk 10 ns) as asynchronous groups.

| From | To | Signals | Scheme |
|---|---|---|---|
| CNT | REF | 8-bit edge counter | Gray code from a register, two flops a bit |
| async | REF | ph_early, ph_late, vc_low, vc_high | Two flops |
| pclk | REF | enable, standby, relock enable | Two flops a bit |
| pclk | REF | ratio, pump code | Two flops a bit, taken once two samples in a row agree |
| pclk | REF | ratio write, loss-of-lock clear | Toggle, two flops and an edge detector |
| REF | pclk | status | Two flops a bit, taken once two samples in a row agree |

The CNT counter's reset is released by its own synchroniser on the second CNT edge, so a reset needs no running CNT.

## States

| State | ring_en | preset | div_rstb | pump_en | Leaves |
|---|---|---|---|---|---|
| RESET | 0 | 0 | 0 | 0 | to BIAS_WAIT while enabled |
| BIAS_WAIT | 0 | 0 | 0 | 0 | to PRESET after 80 cycles (2.0 us) |
| PRESET | 1 | 1 | 0 | 0 | to SEARCH after 12 cycles (0.3 us) |
| SEARCH | 1 | 1 | 1 | 0 | to TRACK when the search ends, parks when it fails |
| TRACK | 1 | 0 | see below | see below | to LOCKED on lock, to STANDBY on request |
| LOCKED | 1 | 0 | 1 | 1 | on loss of lock, to PRESET with relock enabled, else to TRACK |
| STANDBY | 0 | 0 | 0 | 0 | on wake, to TRACK or PRESET |

TRACK starts in three steps, one reference cycle each. The divider and detector are held, then released together on one reference edge, then the pump is turned on. From SEARCH all three steps run, so the detector starts clean after its free run during the search. From STANDBY the ring runs for 8 cycles (0.2 us) first and the first step is left out. The ring takes 49 to 64 ns to start in the committed parameter sets (`tests/cases/model_*.json`, ring start after RING_EN on the extracted core), and a divider released before it runs starts the loop with a large phase error.

In every state a cleared enable bit returns to RESET. An accepted ratio write in SEARCH, TRACK or LOCKED goes to PRESET, and in STANDBY it makes the wake go through PRESET. Before the first search, the coming PRESET takes it. PRESET loads the ratio into the divider, clears cal_fail and drops lock.

A failed search parks in SEARCH with the ring off and the divider held, and stays there until a ratio write, a standby request or a disable.

## Band search

A free-running 8-bit Gray counter on CNT is sampled by REF through two flops and turned back into binary. The difference between consecutive samples is the CNT count of one reference cycle. A sample taken on a CNT edge reads one low and the next one reads one high, so counts summed over consecutive cycles stay exact.

The search is a binary search over the four band bits from code 8, with VCTRL held at VMID and the pump parked. Each step waits 4 cycles (100 ns) for the band to settle and the synchroniser to fill, waits for the first count, and then sums 16 cycles. The target is 32 counts for N = 8 to 11 and 48 for N = 12, because CNT makes two or three cycles per FB cycle. A band that counts below the target keeps its bit.

We keep the latest band below the target and the latest above it. These are always the two adjacent codes that bracket the target, and the search ends on the one whose count is nearer. When every step counts slow the search ends on band 15, and when every step counts fast band 0 is measured as a fifth step.

cal_fail is set and the search parks when:

- no count arrives within 16 cycles of a step's settling wait (a time-out),
- a window counts nothing,
- the search ends on band 15 more than an eighth of the target below it, or on band 0 more than an eighth above it.

A target beyond an end band by less than that is left to the band tracker, which sets cal_fail when the loop asks for a move past the end.

## Band moves in lock

In TRACK and LOCKED, VC_LOW or VC_HIGH held for 64 cycles moves the band by one code, VC_HIGH up and VC_LOW down. The move is a first-order sigma-delta dither between the old and new codes whose density rises by one 1024th a cycle, so the new code takes over in 1024 cycles (25.6 us). The band code saturates. A move asked past code 0 or 15 leaves the band and sets cal_fail. A second move in the same direction since the last search is made and sets cal_fail.

A standby request waits for a move in progress to finish. The filter charge then fits one band, so the wake needs no search.

## Lock and loss of lock

The lock detector runs once the pump is on. It sums, over consecutive cycles, the CNT count less the count expected in lock (two or three a cycle), which is the running count difference. A cycle is clean when neither phase flag is set and the running difference stays within one. After 32 clean cycles in a row the sequencer enters LOCKED. A flagged cycle or a difference of two restarts the count, so flags that never set cannot give lock while the frequency is wrong.

In LOCKED, four flagged cycles in a row or a running difference of two or more is a loss of lock. It clears lock and sets the sticky loss_of_lock. The detector only judges loss in LOCKED, so loss of lock is masked after a wake until the first lock.

During a band move the detector judges loss by the running difference alone. Early in a move the dither puts single cycles on the new code, and each is a whole band step for one reference period. With a step of about 7% that is about 1.8 ns of phase, which the 1.1 ns window flags for a few cycles in a row while the loop stays locked. A real loss during a move still shows as a count slip.

## Registers

Word addresses on paddr[7:0]. An access to any other address is refused with pslverr.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0x00 | CONTROL | 0 enable, 1 standby, 2 relock on loss | 0x5 | read, write |
| 0x04 | RATIO | 3:0 N | 8 | read, write 8 to 12 |
| 0x08 | ICP | 2:0 pump code | 3 | read, write of the accepted code 3 |
| 0x0C | STATUS | 2:0 state, 3 lock, 4 loss_of_lock, 5 cal_fail, 11:8 band | live | read, write one to bit 4 to clear |

The logic starts enabled at N = 8 without any write, because the system may take pclk from this clock, and 320 MHz is safe for every consumer until software picks a ratio.

A RATIO write outside 8 to 12, and an ICP write of a code whose bit is clear in ICP_ACCEPTED (`rtl/pll_pkg.sv`), is refused with pslverr and leaves the register and the running value alone. ICP_ACCEPTED holds code 3 (k = 4) alone, because the loop's bandwidth window holds one pump code (the model's notes, Results), and the model bench sweeps exactly the codes that it holds. An accepted RATIO write starts a new search. STATUS shows the settled band during a move, and it trails the logic by a few pclk cycles because it crosses through a synchroniser. State codes follow the order of the state table, RESET = 0 to STANDBY = 6.

## Sequence timing

| Sequence | Reference cycles | Time |
|---|---|---|
| Reset to the end of the search | 80 + 12 + 4 or 5 steps of about 21 | 4.5 to 5.0 us |
| Search end to lock | 3 start steps, acquisition, 32 clean cycles and 2 of synchroniser | about 2 us |
| Wake to lock | 8 ring start, 1 release, 1 pump, 32 clean cycles and the latency | 1.1 us |
| Band move | 64 persistence and 1024 dither | 27.2 us |
| Loss of lock to a new search | 4 flagged, 4 of latency, 12 in PRESET | 0.5 us |

The measured times below are from the model of `pllmodel/loop.py` with the logic under cocotb, on the committed parameter set `tests/cases/model_tt.json`. The command of `make cases` measured that set on the extracted core at tt in a run started 16:28 UTC on 2026-12-24, with the three corners side by side and with the divider's first cell in the oscillator decks (VCO core notes, Divider load). The times come from one run of `pllbench.logic.lock_and_relock` on that set (16:34 UTC the same day), which prints no band. The model bench gives the specification's rows at each corner from its own simulated parameters.

| N | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|
| Lock from reset release (us) | 6.40 | 6.53 | 6.53 | 6.58 | 6.40 |
| Relock after 100 us of standby (us) | 1.30 | 1.25 | 1.20 | 1.20 | 1.20 |

## Bench

`python3 -m pllbench.logic` (signoff bench `logic`) runs two things in Icarus Verilog 13.

- The reset test (`tests/logic/reset_test.sv`) asserts both resets with an edge, then runs 20 us with all three clocks, random analog flags from a fixed seed and APB reads and writes. It counts every output that was X or Z at any clock edge from 0.5 ns after reset was asserted and prints `unknown_outputs`.
- The cocotb cases (`tests/logic/cases.py`) close the loop around the model. Each reference cycle the bench reads the logic's outputs just before the REF edge, runs one model cycle, and drives CNT from the model's edge times in picoseconds, with each fall half the last CNT period after its rise. The phase and comparator flags change 1 ns before the next REF edge. Each failed case counts in `failures`.

| Case | What is checked | Result |
|---|---|---|
| reset_to_lock, tt, N = 8 to 12 | lock within 20 us, held 200 cycles with the mean frequency within 0.1% of the target, no cal_fail | passed |
| reset_to_lock, slow and fast, N = 8 to 12 | as above | passed |
| target_above_every_band | bands at half their frequency, N = 12, search ends on 15 with cal_fail and parks | passed |
| target_below_every_band | bands at twice their frequency, N = 8, search ends on 0 with cal_fail and parks | passed |
| no_cnt | no CNT edge at all, cal_fail and park | passed |
| cnt_swept_across_reference_edge | a CNT edge moved from 2 ns before to 2 ns after the REF edge at 1 ps a cycle in lock, N = 11 | passed |
| long_lock | 10,000 cycles in lock at N = 12 with no loss | passed |
| band_move_in_lock | the ring drifts slow by 1e-5 a cycle at N = 12 until VC_HIGH moves the band, lock held through the move | passed |
| band_saturation, bottom and top | VC_LOW at band 0 and VC_HIGH at band 15 for 192 cycles, the band stays and cal_fail is set | passed |
| refused_writes | RATIO 0, 7, 13, 15, 0x10A, ICP of every code that ICP_ACCEPTED leaves out (0, 1, 2 and 4 to 7), 8 and 0x103, and an unmapped write refused in lock, values and lock unchanged, then ICP 3 and RATIO 12 accepted and relocked | passed |
| standby_and_relock | 100 us of standby at N = 12, wake straight to TRACK, same band, no loss flag | passed |
| wake_with_discharged_filter | 1 uA of filter leakage during 100 us of standby, wake through PRESET and SEARCH to lock | passed |
| flags_stuck_low_frequency_wrong | flags held low, ring two bands fast with the pump parked after the search, no lock in 1500 cycles | passed |
| loss_of_lock | PH_LATE forced in lock at N = 10 until lock drops, with relock on loss (new search) and without it (back to TRACK), then relock and a write-one clear of loss_of_lock | passed |

The bench runs on the parameter sets made in the run named above. In the clean-clone sign-off run named in the README (Results) it printed unknown_outputs = 0 and failures = 0, with code 3 as the one accepted pump code. In a development run of `python3 -m pllbench.logic` with the register's check of ICP_ACCEPTED removed, refused_writes failed on the write of code 0.

The band move below comes from an earlier run of the bench (09:06 UTC), on the parameter sets before the pump changed. In that run's band move the drift reached 2.63% before VC_HIGH had held for 64 cycles, and band 6 moved to 7. During the move 59 cycles were flagged and the largest phase error at the detector was 1.56 ns. The count held, so lock held.

In the loss-of-lock case lock dropped 0.200 us after the first forced late flag, the four flagged cycles and the latency of the synchroniser, detector and sequencer.

The planted fault `tests/faults/band_search.patch` inverts the search's comparison. With it the search runs to the wrong end of the bands, and the same bench counted 26 failures in the fault phase of the sign-off run that the README names.

## Synthesis

`yosys` with `read_slang` and `synth -top pll_logic` gives 1446 cells with 299 flops and no latch (development run of the `make rtl` command with code 3 as the one accepted pump code).

## Flow

`python3 flow/pll_flow.py` (signoff bench `flow`, `make flow`) takes the logic through the kit's stock OpenROAD flow scripts for ihp-sg13g2, from the RTL to the final database and its extracted parasitics. It stops there. The GDS, KLayout's DRC and the flow's LVS are not run, since `make lvs` fails as installed. The flow works in `$SIGNOFF_DIR` under signoff, else in `build/flow`, on 2 cores with OR_SEED 1. Its inputs are `flow/config.mk` and the constraints `flow/pll_logic.sdc`.

| Clock | Port | Period | Input delay, max and min | Output delay, max and min | Ports |
|---|---|---|---|---|---|
| REF | ref_clk | 25 ns (40 MHz) | | 5.0 and 0.0 ns | band, ratio, icp, enables, flags |
| CNT | cnt | 2.857 ns (350 MHz) | | | |
| pclk | pclk | 10 ns (100 MHz) | 3.0 and 1.0 ns | 3.0 and 0.0 ns | APB |

- The three clocks are asynchronous groups, since every crossing passes a synchroniser, a Gray code or a qualified bus.
- Clock uncertainty is 0.1 ns for setup and 0.05 ns for hold.
- Every input is driven by an sg13g2_buf_4 and every output loaded with 10 fF.
- ph_early, ph_late, vc_low, vc_high and rst_n are false paths. They change at any time and go straight into synchronisers, so check_setup lists the four flag synchronisers' first stages as unconstrained.

The flow repairs timing at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a hold margin of 0.05 ns, and synthesis maps to the typical Liberty. These are the kit's own Liberty files (revision 0.1.4), not the flow platform's older copies. Clock tree leaves hold at most 8 sinks because of Liberty's fanout limit, and the root has a buffer every 100 um. The routing tracks sit on the cells' 0.48 by 0.42 um grid, global routing has a layer adjustment of 0.3, and the fill leaves out the decap cells, which break the kit's rule M1.b.

After routing, the script times `6_final.odb` with the flow's SPEF from OpenRCX in OpenROAD. Each session loads one Liberty corner, slow and then fast, with propagated clocks, recovery and removal checks and a derate of 0.95 early and 1.05 late. The routing figure counts the detailed router's report and checks it against the router's last count.

| Figure | Value |
|---|---|
| Violations after detailed routing | 0 |
| Setup slack, slow | 0.964 ns |
| Hold slack, slow | 0.178 ns |
| Setup slack, fast | 2.014 ns |
| Hold slack, fast | 0.048 ns |
| Cells, fill cells aside | 1933 |
| Core area | 72,527 um² |
| Flow run time | 389 s |

These come from the flow bench in the clean-clone sign-off run of commit 7d21d81 that the README names (started 10:55 UTC on 2026-12-26), on the routed layout with the flow's extraction, beside the other benches. The clean-clone runs of 1486cd5 (started 16:38 UTC on 2026-12-24) and 8440181 (started 18:55 UTC on 2026-12-25) gave the same figures but for flow run times of 407 and 351 s. The logic then accepted one pump code, so the figures differ slightly from an earlier run with two. In that earlier run (08:59 UTC) the worst setup path at slow was CNT's 8-bit counter increment and the worst hold path at fast a REF synchroniser's second stage.

## Design failures

- Loss of lock never judged in Icarus. The detector's LOCKED input was the comparison `state == STATE_LOCKED` written in the port connection, and Icarus 13 evaluates a comparison with a package constant there as false. The first bench therefore never saw a loss of lock, and the loss-of-lock case found it. The comparison is now a net of its own.
- Band move lost lock. Once loss of lock was judged, the band move case dropped lock 55 cycles into the move, from the dither's flagged cycles described above. A move now judges loss by the count alone.
- Band glitch after the search. The tracker took the searched band one cycle after the sequencer entered TRACK, so the band output stepped back to the tracker's old code for one cycle. The band saturation case caught it. The tracker now loads on the edge that ends the search.
- Relock slowed by a move cut short. A standby in the middle of a band move left the filter charged for a mix of two codes, and with a development variant of 8.6% band steps the relock took 2.2 us. Keeping the dither going over the standby was worse, because the dither's flagged cycles stop the lock count, and the loop did not relock in 20 us. A standby request now waits for the move to end.
- Lost CNT edges in the bench. The first bench drove each CNT fall half a period before its rise, so an edge on the REF edge got a fall and a rise at the same time, which Icarus does not see as an edge. The lock detector then read a slip in lock. The fall now follows each rise.
- Reset test without an edge. Both resets started low at time 0, and an asynchronous reset with no falling edge did nothing until the first clock, so ten outputs read X for 12.5 ns. The test now asserts the resets with an edge, as a power-on reset does.
- Flow stopped at its time limit. In a clean-clone run pinned to two cores (d5a3900, started 09:32 UTC on 2026-12-25), detailed routing shared the cores with other benches' simulations, and signoff stopped the flow bench at its limit of 15 minutes, so the timing and routing rows gave no value. Alone on one core the flow took 17.4 minutes. The bench's limit is now 40 minutes, and in the two-core run of 1b0e29d (started 14:00 UTC on 2026-12-25) the flow took 727 s.
