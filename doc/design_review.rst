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
