Design review findings
======================

The plan was reviewed twice before design work, by reading and hand arithmetic only. The first review found
ten faults, the second three more. The figures in the failing cases of rows 1 to 13 are the reviewers' hand
arithmetic on the plan, not simulations. The first loop on transistors was then reviewed from its netlists,
sign-off figures and a few short runs of the project's decks (rows 14 to 18), and the revised oscillator budgets
once more by reading (rows 19 to 21), the drawn core's loop from its sign-off figures and notes (rows 22 to 26),
and the revised bandwidth and noise plan by reading and hand arithmetic (rows 27 to 31). The wide loop was reviewed
from a clean-clone run of ``.ci/run``, its lock transients and short reruns of the oscillator bench's decks (rows 32
to 34), and the changes that followed by reading and hand arithmetic (rows 35 to 39). Those failing cases are the
simulated or computed figures that each review gave. The run of 1486cd5 is the clean-clone run of ``.ci/run`` that
the README names (Results). Each row below gives the failing case in the plan as reviewed, its severity,
the fix we made or will make, and the test or run that covers it. A row stays open until that test or run exists
in CI and its result is recorded. "Not covered yet" means exactly that: nothing in CI checks the finding today,
and the part it concerns is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - V4 fixed at 0.75 V above VSS lets the swing grow from 0.39 to 0.51 V over 1.14 to 1.26 V. With the
       current held, 400 MHz moves from 462 to 353 MHz (2.7 %/%).
     - high
     - V4 tracks VDD with a coefficient near 0.9, chosen from the current loop's measured residual. The sense
       current scales with the band code.
     - Supply bench rows static_320, static_400 and static_480 at every corner, each at two settings. Planted
       fault ``v4_fixed`` must fail any static row that holds without it. Covered. The crossings are not run yet.
   * - 2
     - A beta multiplier on rppd alone gives I_REF from 0.55 to 1.9 times its 27 C value over temperature.
       Bands gap at the fast corner, and a loop locked at 27 C reaches the control rail by about 85 C.
     - high
     - A CTAT share holds I_REF R within 5% over -40 to 125 C. The logic moves the band by one on VC_LOW or
       VC_HIGH.
     - Oscillator rows range_low, range_high and band_overlap at every corner, and the bias bench
       (row bias_startup, which also prints I_REF x R flatness over -40 to 125 C): covered. The model's
       temperature ramp in lock (``make temperature-ramp``), with curves measured at -40 and 125 C at typical:
       lock held with no band move (loop model notes, Temperature ramp).
   * - 3
     - One FB count in a 16-cycle window is 6.25%. The search can keep a band whose reach ends short of the
       target, and TRACK has no exit, so the part sits unlocked with cal_fail low.
     - high
     - Count CNT over contiguous windows, end on the nearer of the last two bands, hop one band on VC_LOW or
       VC_HIGH, and set cal_fail after a second hop.
     - Model row lock_time at every corner (worst of ratios 8 to 12, RTL in Icarus around the model), and the
       logic bench cases of lock at every ratio, a calibration that cannot succeed and band saturation. Covered.
   * - 4
     - A control range of 0.45 to 0.85 V sits on the threshold voltage. The V-to-I is dead below about 0.55 V and
       no single input pair follows the range at 1.14 V.
     - high
     - Control range 0.70 to 0.95 V, NMOS-input buffer, VMID 0.82 V, PMOS pump source sized for 0.19 V.
     - Pump bench (``pump``) prints the up/down mismatch over 0.70 to 0.95 V at 1.14 V at every corner. Covered.
       At the slow-cold crossing the mismatch reaches 31.9% at 0.70 V in band 15, which is listed in
       ``signoff/pending``.
   * - 5
     - C1/C2 = 15 gave at best 61.9 deg less 7.7 deg for sampling. The slow RC corner fell to 45 deg with the
       controller pole. The crossover was quoted as bandwidth.
     - high
     - Crossover 1.2 MHz, C1/C2 near 25, zero at a fifth of the crossover, the controller pole in the model.
       Bandwidth rows take the least of crossover and -3 dB and the greatest -3 dB.
     - Model rows bandwidth_low, bandwidth_high and phase_margin at every corner, ratio and accepted pump
       code, and the loop bench's agreement rows on the 1 ns step. Covered. Rows still missed are listed in
       ``signoff/pending`` with their figures.
   * - 6
     - With a gain floor of 150 MHz/V, 16 bands at 0.6 of a span reach only 800 MHz.
     - medium
     - Gain about 350 MHz/V, band step at most half a span, 250 to 1000 MHz at typical.
     - Oscillator rows range_high and band_overlap. Covered.
   * - 7
     - A closed loop started at VMID adds up to 5% frequency error, a 4 to 5 ns phase peak and 0.7 us of
       acquisition, so the agreement rows would compare acquisition instead of the 1 ns step.
     - medium
     - The loop bench finds the band and control voltage for 480 MHz from its own oscillator runs, starts there
       with a 1 ns phase error, and stops 20 cycles after settling within 2%. One step is timed first.
     - Loop bench row lock_typical, with the CI time in the README, and the agreement rows agree_peak and
       agree_settle. Covered.
   * - 8
     - A window count in the FB domain reads 15 or 17 when the window edge falls in the synchroniser's aperture,
       and with no FB the handshake never returns.
     - medium
     - Free-running Gray counter on CNT sampled by REF, contiguous windows, a slip is a running difference of two,
       cal_fail on no count or a time-out.
     - Logic bench cases with no CNT, CNT swept across the REF edge, and 10,000 locked cycles. Covered.
   * - 9
     - On wake, REF has set UP during standby. The first pump pulse is 25 ns, FB leads by up to 5 ns and loss of
       lock fires, so relock takes about 6 us.
     - medium
     - The detector is held in reset with the divider by DIV_RSTB and both are released on one reference edge.
       Loss of lock is masked after a wake until the first lock.
     - The detector and the divider share DIV_RSTB, the divider restarts so that its first FB edge comes N
       input edges after release, and the loop bench releases both together. Model row relock_time and the
       logic bench's standby case: covered. A transistor run through a wake: not covered yet.
   * - 10
     - ICP accepts every code. ICP = 7 against a nominal of 4 gives 2.6 to 4.2 MHz and about 35 deg.
     - medium
     - The model sweeps every pump multiple and the register accepts only those inside the loop rows.
     - The model bench sweeps the codes accepted by the register and prints them, and the logic bench has
       cases of refused ratio and pump writes. Covered.
   * - 11
     - A band move in LOCKED always trips loss of lock. At ratio 11 a band 36 MHz off locks near 0.92 V, above
       VC_HIGH. After 64 cycles the band moves, the frequency jumps 10%, the phase error peaks near 10 ns and
       four flagged cycles drop lock.
     - high
     - In LOCKED, a band move ramps the band current from one code to the next over at least 20 us, so the phase
       error stays under 1 ns and lock holds.
     - Logic bench case of a band move in LOCKED around the model: covered, lock holds. The dither runs at the
       reference rate, so each cycle on the new code is a whole band step and the phase error reaches about
       1.6 ns at typical. The lock detector judges loss by the count alone while a move runs. This is listed in
       ``signoff/pending`` as band_move_phase.
   * - 12
     - After a long standby the filter has drooped to near 0 V. On wake VC_LOW persists for 64 cycles while
       the loop slews, so the logic moves the band the wrong way, and a second move sets cal_fail.
     - medium
     - On wake with VC_LOW or VC_HIGH set, the sequencer goes through PRESET and SEARCH before TRACK.
     - Logic bench case of a wake with a fully discharged filter. Covered.
   * - 13
     - The range rows counted control voltages from 0.70 to 0.95 V, but the logic leaves a band below 0.74 V or
       above 0.91 V, so a fast corner could pass range_low with 320 MHz reachable only where the logic moves
       the band. Nothing said what a move below band 0 does.
     - medium
     - The oscillator bench measures range and overlap between the VC_LOW and VC_HIGH trip points. The band code
       saturates at 0 and 15.
     - Oscillator rows range_low, range_high and band_overlap, now measured between the trip points simulated on
       the real bias and pump at each corner. Covered. The saturation is a logic bench case at both ends, covered.
   * - 14
     - The reference current follows the supply: +4.9% over 1.14 to 1.26 V at tt, band 5, because the DAC and
       the V-to-I sink with their drains on V1. V4's tracking cancels this at one setting only, so the static
       slope changes sign over the corners.
     - high
     - DAC behind cascodes and a folded V-to-I, then V4's coefficient set again from the current loop's residual.
     - Oscillator rows static and dynamic at every corner, and the table of reference current against supply
       in the core's notes. The rows are met with the folded V-to-I, whose tuning current moves under 0.8%.
       The reference current still moves 4.3 to 4.9%, because the DAC and the returned tuning current sink
       on V1, and stays open in ``signoff/pending``. A revised core with a cascoded DAC held it within 0.6 to
       1.1% but missed every dynamic row, so it was not taken.
   * - 15
     - The V-to-I is not degenerated (gm R 0.23 at slow), so the gain runs 148 to 513 MHz/V over the corners and
       adjacent bands overlap by -33% at slow.
     - high
     - gm R_vi of 3 or more, saturated at 1.14 V at slow, gain spread at most 2:1.
     - Oscillator row band_overlap at every corner and the gain in the core's notes. The folded V-to-I has
       gm R_vi of 5.7 to 10.5 and the gain spreads 2.1:1. With the ring pairs at 48 um the least overlap on
       the extracted core is 14.9% at slow, between bands 14 and 15 (sign-off run started 2026-12-23 11:07 UTC). Covered.
   * - 16
     - The current controller's amplifier leaves saturation at 1.14 V in the top band at slow (-3 mV on its
       tail, -88 mV on its input, -40 mV on the swing amplifier's input).
     - high
     - At least 50 mV of margin on every controller device meant to saturate.
     - The margin table at 1.14 V in the core's notes (development runs of ``pllbench.core_op``). Open, listed
       in ``signoff/pending``: the current amplifier still misses at slow and the swing amplifier's V4 input
       at every corner.
   * - 17
     - The band plan is wider than the specification needs, which only coarsens the step.
     - medium
     - Band 0 at most 305 MHz at fast and band 15 at least 550 MHz at slow, at the trip points, step at most
       0.8 of the narrower span.
     - Oscillator rows range_low, range_high and band_overlap at every corner. On the extracted core band 0
       is at most 253.0 MHz and band 15 at least 634.0 MHz, but the step from band 14 to 15 at slow is still
       over 0.8 of the span. Open, see ``signoff/pending``.
   * - 18
     - The phase-window flags are dead at the slow and cold crossing, so a lock detector on them would declare
       lock at any error.
     - medium
     - The flag latch samples after the window inverter has switched.
     - Pump bench figures flag_late, flag_early and flag_false at every corner, a pump bench run at the
       crossings, and the logic bench case with the flags held low. Covered.
   * - 19
     - A V-to-I under V1 cannot saturate, cascode or not.
     - high
     - Fold the V-to-I under a PMOS common-gate stage about 0.25 V below VDD, return its current through a
       cascoded mirror.
     - The margin table with the folding stage: the V-to-I keeps at least 77 mV and every folding device
       59 mV at slow. Covered. band_overlap is met, see row 15.
   * - 20
     - A 5% margin at the top does not cover extraction, so band 15 at 505 MHz falls to about 467 MHz at slow.
     - high
     - Band 15 at least 550 MHz at slow on the schematic, retuned from the measured extracted ratio.
     - Oscillator row range_high at every corner on the extracted core, 634.0 MHz at slow, and the drawn core's
       own row core_range_high, 631.5 MHz at slow (sign-off run started 2026-12-23 11:07 UTC). The extracted ring runs at 0.92 to 0.95 of
       its schematic (layout notes, Extracted against schematic), so the plan was not retuned. Covered.
   * - 21
     - Every band move in LOCKED trips loss of lock, since the step peaks the phase error near 4 ns.
     - medium
     - The move is ramped over at least 20 us, and the band code saturates.
     - Logic bench case of a band move in LOCKED: covered, with the phase error of row 11. The model's
       temperature ramp in lock on measured curves at typical needed no band move, so it does not exercise
       one (loop model notes, Temperature ramp).
   * - 22
     - The pump copies the band DAC and a small base, not the ring's whole reference current, so the crossover
       follows the DAC's share of I_ref. Band 0 gives bandwidth_low 0.83 (tt), 0.90 (slow) and 0.73 MHz (fast).
     - high
     - I_CP = k I_ref / m, so the crossover is free of band and ratio.
     - Model rows bandwidth_low, bandwidth_high and phase_margin at every corner, ratio and band, in CI. The core
       now copies I_ref / 12 into IBAND_CP, and the model bench prints every setting's crossover and -3 dB
       frequency (core notes, Pump reference; model notes).
   * - 23
     - Jitter estimate 98 to 112 ps, 85 to 90% of it the bias block's noise through the band DAC, worst where the
       closed-loop bandwidth is near 0.5 MHz.
     - high
     - A low-pass on every bias path into the ring except tuning, quieter reference mirrors, a ring budget of
       -98 dBc/Hz at 1 MHz and 480 MHz, and the wider loop of row 22.
     - Model row jitter at every corner with each share printed, in CI. ``make noise-transient``, outside CI,
       checks the ring's white part against free-running rings with seeded noise currents at tt: they sit 2.8 dB
       below the ISF's prediction, within 3 dB (jitter notes, Check against noisy transients). Open: the row is
       missed (``signoff/pending``, jitter).
   * - 24
     - Near balance the pump's switches never turn fully on within the reset pulse, so the loop creeps to a static
       offset of -23 (tt) and -45 ps (slow), and agree_settle is 26.3% at tt.
     - high
     - Reset delay at least twice the switches' turn-on time at the slow and cold crossing, no pass gate in the
       switch drive, and the model takes the measured charge per cycle.
     - The pump bench's charge slope rows pump_slope_min and pump_slope_max and its turn-on time at every corner,
       and agree_settle and agree_peak at every corner, in CI. The switches now turn on within a fifth of the
       reset delay and the model takes the measured charge curve, but the slope near balance still misses
       (``signoff/pending``, pump_slope_min and pump_slope_max).
   * - 25
     - A dither between two band codes at the reference rate adds the whole step's phase each cycle on the far
       code. The logic bench's band move peaks at 1.62 ns.
     - medium
     - Step the code once and let the frequency ramp through the reference filter.
     - Not covered yet (``signoff/pending``, band_move_phase and reference_filter).
   * - 26
     - At slow the ring's ISF mean equals its rms, so one device's noise reaches every stage through the
       controllers' shared nets.
     - high
     - ISF mean under a third of its rms at every corner.
     - The ISF table at every corner is in the jitter notes (Ring noise at every corner), from development runs
       outside CI. Open: the load's and the tail's means are 0.34 to 0.62 of their rms (``signoff/pending``,
       ring_noise).
   * - 27
     - A reference filter cut off while RING_EN is 0 cannot settle in the bias wait, so the first search decision
       can go either way and a later band move breaks the lock time.
     - high
     - The filter charges in the bias wait and holds its charge on standby, with QUIET from the sequencer.
     - Not covered yet: the reference filter is not built (``signoff/pending``, reference_filter).
   * - 28
     - A capacitor on V_load would make the ring follow its swing-held slope at 10 MHz, and the swing loop's unity
       gain is only 15 to 22 MHz on the extracted core.
     - high
     - No capacitor on V_load or V_bias, and a swing loop of at least 25 MHz at slow on the extracted core.
     - dynamic_320, dynamic_400 and dynamic_480 at every corner, in CI, missed at fast and slow. Not covered yet:
       the swing loop's unity gain (``signoff/pending``, swing_loop).
   * - 29
     - The jitter budget did not close: the reference path's white noise alone is about 34 Hz/rtHz, 14 ps.
     - high
     - A ring budget of -98 dBc/Hz and a reference path budget of 14 Hz/rtHz white.
     - Model row jitter with its shares, in CI and missed. ``make reference-noise``, outside CI, gives the
       reference path's white frequency noise at each corner with its shares by device (jitter notes, Reference
       path noise). Open: it is 52.7 to 60.2 Hz/rtHz (``signoff/pending``, reference_path_noise).
   * - 30
     - Two accepted pump codes cannot both fit between a 1.2 MHz crossover and a 2.7 MHz -3 dB point.
     - medium
     - One accepted pump code with a nominal crossover of 1.43 MHz.
     - bandwidth_low and bandwidth_high at every corner, in CI, and the logic bench's refused writes of every
       code but 3.
   * - 31
     - CI cannot reach 30 minutes as planned, since the loop bench and the faults that rerun long benches dominate.
     - medium
     - CI within 40 minutes: a shorter loop bench, faults aimed at short benches, runs side by side in the fault
       phase.
     - CI wall and CPU time recorded in the README. The loop bench stops once its error has held, the oscillator
       and supply benches run their simulations side by side, the pump's charge runs use Gear integration, the
       V4 fault reruns only the supply bench, and the swapped pump bits are caught by the pump bench's pump_ratio
       row. Idle clean clones of 4a5848d took 26 minutes on 8 cores of an earlier machine, and of 5ddc9ea,
       f11766a and 1b0e29d 44, 50 and 45 minutes on 8 cores of the EPYC machine. Open: past 40 minutes there,
       with its CPU under row 32.
   * - 32
     - CI took 228.8 CPU-minutes, and 118 min 47 s pinned to two cores, 73 s inside CI's 120-minute cut. The V4
       fault reran the whole oscillator bench, and the plain ring's comparison had left CI.
     - high
     - CI within 160 CPU-minutes and 35 minutes on 8 cores, with ``make compare`` back in ``make test``. The
       supply rows get a bench of their own, which the V4 fault reruns alone, and transient decks solve on KLU.
     - CPU and wall time of ``.ci/run`` in the README (Simulation cost), bench by bench. Idle clean clones of
       4a5848d took 133.7 CPU-minutes and 26 minutes on 8 cores of an earlier machine, and those of 5ddc9ea
       and f11766a 254.1 and 266.4 CPU-minutes on 8 cores of the EPYC machine, whose speed moved by half within
       two hours. Each run records its CPU time and ``make cost`` sums it by bench. Benches of one signoff run
       share their runs of the same deck since 1b0e29d, whose idle clean clones took 245.4 CPU-minutes on 8
       cores and 213.5 on 2 with the same figures. Open (``signoff/pending``, ci_time).
   * - 33
     - The supply rows were held at one setting per target, while the loop locks anywhere in its control
       window. At tt the 480 MHz tone deck read 0.145 %/% at the loop's lock point against 0.093 at the
       bench's setting.
     - high
     - Each target is held at the highest and the lowest band that reach it inside the window, and the worst
       is the row's figure.
     - Supply bench rows static and dynamic at every corner, each setting's figure printed (README, Supply rows
       at each setting). Covered. dynamic_320 misses at fast at both settings (``signoff/pending``).
   * - 34
     - The least bandwidth at slow rests on the pump's charge slope near balance, 1.3 to 1.4 times its DC
       current, and the pump's switches turn on 26 (tt) to 38 ps (slow) apart.
     - medium
     - When the pump is made linear, the filter is chosen again for a crossover of 1.15 MHz or more at slow with
       the linear pump, and the switches' turn-on skew is held within 5 ps.
     - pump_slope_min, pump_slope_max and bandwidth_low at every corner on the same run. Open: the pump is not
       linear yet (``signoff/pending``, pump_slope_min and pump_slope_max).
   * - 35
     - The locked limits read the supply rows as figures of the oscillator bench, so a bench of their own would
       leave all six rows missing.
     - high
     - The locked rows read supply.static_*_pct and supply.dynamic_*_pct, limits unchanged.
     - ``signoff lock`` passes, and the supply rows are judged in the run of 1486cd5. Covered.
   * - 36
     - 160 CPU-minutes may not close: the review's hand arithmetic left about 195 to 230.
     - high
     - The budget stands for a two-core run within CI's 120 minutes. Where the levers do not close it, the run
       records where each CPU-minute goes and ci_time stays on pending with its figure.
     - CPU time by bench in the README (Simulation cost), and ci_time in ``signoff/pending``. Pinned to two
       cores, the idle clean clone of 4a5848d ended in 61 minutes on an earlier machine, and those of 5ddc9ea
       and d5a3900 in 130 and 134 minutes on the EPYC machine, past CI's cut. The run of d5a3900 also failed
       when the flow bench passed its limit of 15 minutes, now 40. That of 1b0e29d ended in 108 minutes, inside
       the cut, with the flow at 727 s. Open: 213.5 CPU-minutes against 160.
   * - 37
     - A fault aimed at a row that already fails catches nothing. Judged at both ends of the window, static_400
       or static_480 may miss, which would lose the V4 fault.
     - high
     - The V4 fault names spec:static_*, so any static row that holds without it catches it.
     - The faults check of the run of 1486cd5: ``v4_fixed`` put every static row at 0.69 to 1.28 %/% and was
       caught, and every static row holds without it. Covered.
   * - 38
     - A floor of 50 time steps a cycle for frequency and 200 for jitter would add about 55 CPU-minutes, while
       the benches run band curves at 20 a cycle and kicks at 100.
     - medium
     - No deck's time step goes coarser than today's, and any change of solver, integration, step or tolerance
       is compared on the same deck and recorded.
     - No step changed. The move to KLU is compared at tt in the core, loop and jitter notes
       (Solver), the pump notes (Benches) and the model notes (Bench time). The oscillator decks' move to the
       divider's first cell is compared at tt in the core notes (Divider load). Covered.
   * - 39
     - The hand-offs did not meet: a static miss at the new settings belongs to the reference current and V4,
       not to the quiet ring, and the window was not defined.
     - medium
     - The window runs from VC_LOW's trip on a falling control voltage to VC_HIGH's on a rising one. V4's
       coefficient is chosen against every setting the supply bench holds.
     - The supply bench's window and static rows at every setting and corner: every static row holds at every
       setting in the run of 1486cd5. V4's coefficient is not chosen again yet (``signoff/pending``,
       reference_current).
