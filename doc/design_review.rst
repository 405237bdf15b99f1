Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each fault below was shown
with a concrete failing case, and the plan was changed before the circuits were drawn up. The table keeps
the case, its severity, the fix and the test or run that now covers it. Where no run covers a case yet,
the reason is given and the case is on the pending list (``signoff/pending``). Cases R12 and R13 came from
a second review of the plan. Both held for the plan as written, and the logic was changed before either was
simulated; the logic cases bench now runs each of them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With one starved cell in each loop and a 0.65 ns period, a pulse narrow enough to leave a low time
       never swings the slow cell's second node past VDD/2, and a wider one overlaps the next passage.
     - serious
     - Two replica cells in each loop (slow τ2 τ2, fast τ1 τ2), pulse width about τ2 from a reset through a
       DLL-2 biased cell, loop period 1.0 ns or more at every corner.
     - Vernier bench at three corners, which fails unless the slow and fast edges cross at the arbiter in every cycle up to code 12; whole bench at three corners.
   * - R2
     - A NAND latch fed by pulse levels hands the grant to the fast side when the slow pulse falls, so
       Tf = 200 ps reads 1 instead of 6.
     - serious
     - Rising edges set request latches that a self-timed pulse clears each passage; done only for a fast
       grant while the slow request is held.
     - Typical bench (Tf from 5 to 410 ps, codes judged against the fitted LSB) and the vernier bench's threshold bisection.
   * - R3
     - Within the plan's own budgets the last bin comes out at 0.32 LSB, is not merged, and gives a DNL of
       −0.68; opposite static errors of the two DLLs move the LSB by 1.2 ps, which a trimmed bench would not
       see.
     - serious
     - LSB centred at 38.3 ps with the eleventh edge budgeted; the vernier bench trims each delay line to one
       period plus the static error found on its own detector and pump.
     - dnl row at three corners. The vernier bench finds each pump's static phase error and trims each line to one period plus that error before the core runs.
   * - R4
     - The kit's length error (2 nm) does not shrink with width, so starving devices at minimum length give
       an LSB sigma of 21 to 27 %.
     - serious
     - Starving devices at 0.5 um length, the shortest the case allows, because longer ones left a delay
       memory that halved the LSB; loop cells eight times the DLL cell, with 8 um² NMOS and 16 um² PMOS
       starving devices, half the NMOS area asked for, which the 20-sample row judges.
     - lsb_sigma row, 20 mismatch samples at tt.
   * - R5
     - Six hundred transistors over 1 µs at a 5 ps mean step cost 44 minutes a run, and all runs together
       overrun the machine.
     - serious
     - Run cost budgeted from transistors, timepoints and the measured cost per device; step caps of 2 ps
       in the core and 10 ps in the DLL benches, and 40 ps in the whole-circuit benches, whose codes come
       from the circuit's arbiter (20 ps was planned, and the 1438-transistor interpolator ran past the CI
       time); other channels' load as starving devices alone.
     - Each bench's run time per corner is kept in the design notes, and the runs over their time budget are on the pending list.
   * - R6
     - A second hit 0.7 ns after a first reaches both rings before arm can fall, and the first hit reads a
       valid wrong code.
     - serious
     - Capture latches launch one pulse and ignore hits until clear; started goes to the control; a START
       while busy is counted.
     - Bad-inputs bench: a second START 1 ns after a first, expecting the first code unchanged and the busy count raised.
   * - R7
     - A START with no STOP leaves the slow pulse circulating; nothing starts a timeout and the next hit is
       judged against the stale pulse.
     - serious
     - The synchronized started flag starts a timeout, and clear holds the rings stopped for longer than a
       loop period.
     - Bad-inputs bench: START with no STOP, expecting the timeout flag and the channel armed again. The self-checking logic bench is not built yet and is on the pending list.
   * - R8
     - Tf = 650 ps needs 18 cycles, done still comes inside the timeout, and the 16-state counter wraps to a
       valid code 2.
     - moderate
     - A sticky overflow flop, D tied high, clocked by the counter stage that first rises at the count that
       overflows, cleared by clear.
     - Bad-inputs bench: Tf = 650 ps, expecting the overflow flag and no VALID. Logic cases bench (codes_to_fifteen row), with a planted fault that moves the overflow back to count 13.
   * - R9
     - A hit 40 ns after reset sees an unlocked LSB of 21.6 ps and reads a wrapped valid code.
     - moderate
     - Arm held low for 128 reference cycles after reset, longer than the lock time at every corner.
     - Bad-inputs bench: a hit inside the lock wait, expecting no VALID.
   * - R10
     - At a low loop gain DLL-2 takes 419 ns to come within 15 ps from its preset, past the planned window,
       while the planned gain range reaches 0.49 at the other end.
     - moderate
     - Pump current follows a replica of the starving current; loop gain 0.08 to 0.25 at every corner; bench
       windows sized from the lowest gain.
     - dll1_lock and dll2_lock rows (lock time, phase error, overshoot) at three corners.
   * - R11
     - The logic runs in a co-simulation that draws no supply current, so the power figure leaves out about
       0.15 mW of clocked flops.
     - moderate
     - Logic budgeted at 150 µW, its clock gated between hits, and its OpenSTA estimate added to the power
       figure once the flow exists.
     - Not covered yet. The power row counts transistors only, and the logic's estimate from the stock flow will be added when the flow exists; the flow is on the pending list.
   * - R12
     - On a channel whose mismatch makes the LSB 33 ps, Tf = 410 ps needs 13 cycles, and an overflow at
       count 13 throws away the top of every phase step.
     - serious
     - Overflow at count 16 (the last stage's QN), so codes 1 to 15 are valid. Because sixteen passages
       take up to 41 ns at the 1.53 to 1.84 ns loop period, the overflow ends the conversion as done does and
       the timeout is eight reference cycles.
     - Logic cases bench, codes_to_fifteen row: counts 13, 14 and 15 give valid codes and a sixteenth cycle gives overflow. A planted fault that clocks the overflow flop at count 13 fails it.
   * - R13
     - A STOP whose START was ignored while arm was low launches the fast loop alone; no done and no timeout
       follow, and the next hit reads a meaningless count.
     - serious
     - Started is sampled on the first fastclk edge after clear; when it is low both loops are cleared and
       the channel re-armed without VALID.
     - Logic cases bench, orphan_stop row: a fast ring launched with no slow one raises orphan without VALID, the channel is armed again, and the next hit converts.

Review of the first build
-------------------------

The whole circuit was built once and converted at typical. Its netlists, benches and logic were then read as
at a design review, with the kit's mismatch data, single-device operating points, runs of the logic in Icarus
and Verilator and short runs of the core at tt. Each case below is covered by a test or a run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The static phase error of each DLL was +33 to +38 ps at ss and −32 to −38 ps at ff. The cascodes were
       biased by an I·R drop across rhigh, which moves with the resistor corner and the temperature, so the
       up cascode lost its headroom at ss and the mirrors ran in triode at ff, and up and dn differed by
       about 20 %.
     - serious
     - Cascode bias from devices that track VDSsat, equal up and dn paths, no trim load on the detector's
       reference input, compliance over the whole vc window.
     - DLL rows from the whole bench at three corners. The vernier bench's pump search at every corner and
       at the crossings, held at 3 ps by rows of the project's own.
   * - R15
     - At ss the loaded cell needed vc of 0.76 V (−20 C) and 0.88 V (85 C) against a 0.73 V ceiling, the
       cell was switch-limited and vbp fell to 0.09 V.
     - serious
     - Wider switches in fingers, a wider pmos starving device and vc_bias diode, and a starving nmos sized
       for vc near 0.5 to 0.6 V at lock.
     - vc window rows of the project's own on the vernier bench at three corners, and the vernier bench at
       the crossings.
   * - R16
     - The core LSB was 9 % high at ss, because the loop cell was not a scaled replica: its nodes carried
       30 to 55 % less than the scale factor times the line cell's load, and its switches were single wide
       devices with a lower threshold than the line cell's narrow ones.
     - serious
     - Every loop-cell device as fingers of the line cell's widths and every node loaded by exactly the
       scale factor.
     - lsb_mean and dnl at three corners, and the replica figure of the vernier bench.
   * - R17
     - The LSB sigma over mean was 0.235. The largest shares came from the starving devices at L = 0.5 um,
       switches at minimum length, the ring-delay inverters and the ring gates.
     - serious
     - Starving devices matched by length and current, switches under 10 % of the delay, no fixed ring
       delay, 1 um² or more on the gates of slow edges.
     - lsb_sigma row (20 samples). The second draw of 20 samples with another seed has not been run yet.
   * - R18
     - The launch pulse was a fixed RC and the ring delay used inverters at L = 0.8 um, whose drive moves
       three times over the corners, so at ff and −20 C neither ring gave an edge.
     - serious
     - Three loop cells a ring in place of the fixed ring delay, with the launch and the pulse reset from
       stages biased by DLL-2.
     - Vernier bench at three corners and at the five crossings (run once outside CI), whole bench at three
       corners.
   * - R19
     - The channel load left out each core's decoupling on each bias, so the benched loop gain was 2 to 2.5
       times the real one, and the real lock would end near the lock wait.
     - serious
     - Each channel's decoupling and starving gates in the channel load, as copies of the cell's own
       devices; pump current and lock wait set from the real load.
     - DLL rows from the whole bench, and the lock_wait row of the project's own.
   * - R20
     - The whole-circuit code check fitted the LSB to the run's own codes and allowed a code of error, so
       hits that all read code 1, or follow a doubled LSB, gave no error, and the busy count was checked on
       busy hits only.
     - serious
     - Codes judged against the nominal LSB and arbiter threshold; the busy count checked on every hit.
     - Unit tests with stuck codes, a doubled LSB and a busy count that rises on a plain hit; function and
       function_sweep rows.
   * - R21
     - The vernier bench drove the core's biases at vc trimmed to lock but never checked vc against its
       window, and searched the pump at the vc of the second trim step.
     - moderate
     - vc printed and held to its window by rows of the project's own; the pump search at the final vc.
     - vc window rows at three corners.
   * - R22
     - A START arriving while arm rises was captured late, and Tf = 300 ps read code 5 with VALID where 9
       is right.
     - serious
     - The capture's ready is held by a nand pair that closes on the hit, and started is set by the hit
       delayed by five buffers (0.29 ns at tt), so the pair has settled before the set.
     - Typical bench case: START 0.2 ns after the edge that raises arm, Tf = 300 ps, a right code or no
       VALID; a sweep of the START over arm's edge at tt, ss and ff on the core alone (outside CI).
   * - R23
     - After a START with no STOP the fast capture stayed armed, and a hit 9 ns later launched the fast ring
       against the stale slow pulse and gave VALID with code 7.
     - serious
     - The fast capture closes one dll-2 cell after the slow capture, and the logic ends a conversion whose
       fast loop has not launched one clk period after started with the timeout flag.
     - Typical bench case: a hit 20 ns after a START with no STOP, expecting the timeout flag and no VALID.
       Logic cases bench, late_stop row of the project's own: hits 12 and 33 ns after such a START.
   * - R24
     - Two STARTs while busy counted once, because the flag was held in reset while the second arrived.
     - moderate
     - A toggle on START and an edge detector after the synchronizer.
     - Logic cases bench, busy_count row of the project's own.
   * - R25
     - ``make codedensity`` stopped before printing the histogram whenever signoff returned failure.
     - moderate
     - The code density is printed whenever the bench completes, then signoff's status is returned.
     - ``make codedensity`` at one corner.
   * - R31
     - The core deck's operating point hinged on the solver's path, so a corner or a sample could fail on the
       bench, not on the circuit.
     - moderate
     - Every latch and bias node of the core deck starts from a state that does not depend on the solver.
     - Every vernier run at three corners and the 20 mismatch samples.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - A negative error of the eleventh bin edge leaves a twelfth bin that is merged only below LSB/4, while
       a positive one holds to LSB/2, so terms that add to −11.3 ps give an unmerged bin and a DNL of −0.70.
     - serious
     - The eleventh edge aimed at +4.7 ps, the centre of the window, by a fixed threshold offset; 3 ps static
       phase error for each DLL.
     - dnl row at three corners (and the crossings, outside CI), the eleventh edge's error printed by the vernier
       bench, and the dll1_static_error and dll2_static_error rows of the project's own.
   * - R27
     - Starving devices at the first plan's lengths gave 5.95 ps of period-difference sigma, 15.7 % of the LSB.
     - serious
     - Lengths set from the current by L√I, 4.5 ps in all.
     - lsb_sigma row, 20 samples. The second draw with another seed has not been run yet.
   * - R28
     - A replica test of delay within 1 % passes a loop cell whose LSB is 3 % high.
     - moderate
     - The test compares d(vc2) − d(vc1) of a loop cell with the line cell's, within 0.7 %.
     - Replica figure of the vernier bench at three corners.
   * - R29
     - The run table added to 174 core-minutes, and about 209 with the faults, over 200.
     - moderate
     - Faults aimed at short benches; each run budgeted from a measured timepoint count.
     - Each run's time and the total, recorded in the design notes.
   * - R30
     - Code 15 at a 1.8 ns loop period takes 27 ns, so the dead time is 47 to 57 ns.
     - moderate
     - Loop period capped at 1.6 ns, dead time stated as about 55 ns.
     - Loop-period row of the project's own, dead time printed by the typical bench.
   * - R32
     - The README omitted started's one-buf_1 load and rstn held low through the supply ramp, and gave
       37.9 ps a passage against 33.9 to 38.2 ps measured.
     - moderate
     - README states each.
     - lsb_mean row; benches load started and release rstn as stated.
