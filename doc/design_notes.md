# Design notes

These notes keep each design failure met while building GARVI, with its cause and its fix, and the run time
of each bench. Figures name the run that made them; a run is a `signoff sim` of one bench at one corner on
the schematic netlists unless said otherwise.

## Design failures

### The LSB came out at half its value

The first whole-circuit run at tt (old delay cell, starving devices 1.5 um and 3 um wide at L = 2 um, with
long-channel floors) fitted an LSB of 18.9 ps, and the vernier bench measured 19.4 ps at tt against a
nominal 37.9 ps. The cells carried a memory of the previous passage: at a loop period of 1.1 to 1.6 ns the
internal node between the starving device and the switch, and the slow tail of each output edge, had not
recovered when the next pulse came, so a cell in a ring was a few percent faster than the same cell in the
DLL, which switches once every 5 ns. The LSB is the small difference of two such delays, so a 2 % memory
takes about a quarter of the LSB.

The cell was redrawn with short, wide starving devices (L = 0.5 um, the shortest that design review case R4
allows, nmos 2 um and pmos 4 um) whose drain nodes recover quickly, and each inverter got a completion
keeper: a small sense inverter on its output and a series pair on each rail, released by the input edge,
which take the output to the rail once it has passed the threshold. In a two-cell test ring the delay of a
cell then stayed within about 0.5 % between loop periods of 1.4 ns and 5 ns, against 33 to 50 % of the
difference lost before. The cell has 24 transistors where it had 12.

### DLL lock bench paired the wrong edges

The first DLL-2 lock run with the new cell reported a delay of 4 ps against 5 ns. An edge launched during
the supply ramp crossed the line after 30 ns, when the bench began pairing edges, so every later edge at
the last tap was paired with the line edge one period after its own. The bench now pairs from 45 ns, one
period after reset is released, when the preset line is shorter than one period.

### DLL-2 overshot its lock

With the new cell and the first pump (about 200 uA of idle current) DLL-2 overshot its lock by 167 ps at tt
and came back over some 15 cycles. Its pmos bias lags vc, because the diode in vc_bias drives the starving
pmos gates of eight channels (about 9 pF), and the loop ran ahead of it. Cutting the pump current by four
(the replica nmos is now 0.5/2 um), with both loop capacitors at 1.4 pF and vc_bias halved to save power, left
an overshoot of 180 ps, because the halved bias doubled the lag. DLL-2 now has two vc_bias instances in
parallel (a lag of about 20 ns) and a 5.4 pF loop capacitor for a lower loop gain, and its delay approaches
the lock from below, locking in 313 ns with 0.1 ps of overshoot (dll2_lock run at tt). DLL-1, with the halved
vc_bias and a 1.4 pF loop capacitor, then overshot by 225 ps at tt through the same lag on its smaller load.
With a 5.4 pF loop capacitor it locks in 228 ns with 0.2 ps of overshoot (dll1_lock run at tt).

At ss and ff neither DLL settles within 15 ps of one period in the 600 ns run (signoff run): DLL-1 ends at
+62.5 ps (ss) and −28.6 ps (ff), DLL-2 at −6.2 ps (ss, still moving) and −32.6 ps (ff). The pump search of
the vernier bench puts the static phase error at ss near +35 ps and at ff near −35 ps for both, so the
offset of the low-current pump, centred at tt with the detector's trim load, moves with the corner. It is
on the pending list.

### Static phase error grew with the smaller pump

With a quarter of the pump current the vernier bench's pump search found static phase errors of −15 ps
(DLL-1) and −21 ps (DLL-2) at tt, against a few ps before. The offset is set by charge that does not scale
with the current (switch injection and the detector's reset pulse), so in time it grew as the current fell.
The mismatch of the up and down currents was 6.5 % until the cascode bias resistors were doubled to keep
their 0.2 V drop (1.8 % after). The trim load on the detector's reference input was raised from a 0.2 um to a 0.8 um gate, which delays
the reference about 10 ps more and moved the errors to −4.8 ps and −10.1 ps at tt, and then to a 1.1 um
gate to centre the two.

### Power over the limit

The first whole-circuit run at tt drew 1.29 mW against the 1.0 mW limit. With the new cell a DLL alone drew
0.68 mW at tt (DLL-1 lock run): about 0.24 mW in the pump's idle current, 0.15 mW in vc_bias and the rest in
the line. The pump current was cut by four and vc_bias by two (DLL-2 keeps two of them, see above). DLL-2
still draws 0.47 mW at tt (dll2_lock run), of which about 0.26 mW is its line of 14 cells with keepers.

### Overflow read as a timeout

The first typical run at tt judged every code and the busy case right, but the hit with Tf = 650 ps raised
timeout instead of overflow, and the START with no STOP 45 ns later was counted as busy. At the 1.53 ns
loop period sixteen passages take about 25 ns, so the five-cycle timeout from the synchronized started
fired before done, and the conversion ran past the next hit. The overflow flag is now synchronized like done
and ends the conversion with the overflow flag, the timeout is eight reference cycles (at least 45 ns after
START, against up to 41 ns for sixteen passages and the synchronizer at the slow corner's 1.84 ns period),
and the bench's START with no STOP comes 60 ns after the overflow hit.

The dead time from START to arm follows the code: 26 ns at code 2 and 31 ns at code 6 (whole run at tt),
about 45 ns at code 15 and for an overflow at tt, and up to 60 ns for a timeout.

### Pump offset search

The static phase error search added the kit's cell library only when the netlist it was given held no
inverter, so a netlist with an inverter but no nand gate failed. The search now takes the list of files
to include. One search also stalled for over eight minutes at a skew 0.01 ps from the one before; it now
stops once the net charge a cycle is below 0.025 fC, and rounds the skew to 10 fs.

### Vernier core

- Replica sizing by fingers: a loop cell built as six fingers of the DLL cell was faster than six cells,
  because in this model fingers lower the drain capacitance per width. Only the starving devices and
  floors are fingered; the switches are single wide devices.
- The first arbiter, a NAND latch fed by pulse levels, handed the grant to the fast side when the slow pulse
  fell. It now sets request latches on rising edges, and a pmos-filtered grant gives done only for a fast
  request while the slow one is held.
- The first pulse after a launch died in the second cell, which starts from rest. The launch now enters in
  front of cell A behind a two-stage ring delay, so that it can be wider than the ring pulse.
- The loop period ran away as the cells carried charge from one passage to the next. The edge detector's
  window recovers slowly after each passage and holds off an early set.
- The operating point failed at the slow corner with latches left undecided. The bench sets the latch
  states with .nodeset.
- With the new cell the ring delay was first cut to two fast stages for a shorter loop period. The first
  pulse then died, because the 0.8 ns launch pulse left the cells 0.25 ns of low time before the first ring
  edge. With a launch pulse near the ring pulse width (about 0.45 ns) the rings ran, but at a 1.2 ns period
  the cells kept charge from one passage to the next and the period fell by 35 ps a passage until the pulse
  died after seven passages. The ring delay is now two stages of about 170 ps, the period is 1.53 ns at tt
  and stays within 1 ps over thirteen passages (vernier run at tt).
- In the signoff run the vernier bench failed at ss on the operating point of the core deck, at the node
  of the pmos bias. The bench's stand-in for the other channels' starving gates was one device 568 um wide;
  drawn as 8 um fingers it converges. The same run lost six of twenty mismatch samples whose LSB was too
  small for twelve crossings to cover the phase step; the long conversion now runs as many crossings as the
  first LSB estimate needs, fifteen at least.
- The vernier bench's long conversion was aimed at code 12, so done, which stops the run, came before the
  twelfth crossing was complete. It now aims at code 13 or 14.

### Signoff run over its time

The signoff run of the previous version did not finish within the two hours that CI allows. signoff starts
its runs in the order of the specification's rows, so the sweep at typical, the longest run, waited for the
23 vernier runs, the six lock runs and the three whole-circuit runs, and the vernier bench had grown to
about ten minutes a run. A profile of the typical run put 80 % of its time in the PSP model's evaluation,
so a run costs in proportion to its transistors (1438 in the interpolator) and its Newton iterations. These
changes were made, each measured on the first 150 ns of the whole bench at tt, eight runs side by side:

| Change | Run time of the stretch |
|---|---|
| none (ngspice lowers trtol to 1 for the logic's bridges) | 966 s |
| trtol set back to 7 with xtrtol | 701 s |
| the same, run again beside the next line | 629 s |
| trtol 7 and reltol 2e-3 | 526 s |

The vernier decks now run at the default reltol in place of 1e-4. At tt the LSB moved from 38.108 to
38.099 ps and the DNL stayed at 0.070 LSB, at ss 41.31 to 41.33 ps and 0.594 to 0.599 LSB, at ff 38.32 to
38.33 ps and 0.121 LSB, and a pump search deck fell from 47 to 27 s. The search on the 11-cell line starts
from the skew and slope found on the 12-cell line, which saves one deck. A mismatch sample trims each
line to one period without the pump search, which moves its LSB by about 0.5 ps at tt (the static phase
errors are −0.15 and −5.2 ps there) against a sample spread of about 10 ps, and it stops once its LSB is
measured. The long conversion runs thirteen crossings where it ran fifteen, still one past code 12. The typical bench holds the sweep alone, as the architecture sets it, and the hit in
the lock wait, the second START, the overflow and the START with no STOP run in the bad_inputs bench.

The whole-circuit benches first ran at reltol 2e-3, which the stretch above took in 526 s against 629 s,
but in the next signoff run the whole bench at tt stopped at 128.5 ns with a time step too small. They are
back at the default reltol, and their step cap is 40 ps where the architecture plans 20 ps. The codes come
from the arbiter in the circuit, and on its edges the truncation-error control, not the cap, sets the step. On the same stretch a 50 ps cap cut the time points from 7925 to
4237 and the Newton iterations from 32934 to 21102. At 20 ps the typical bench, before it was split, ran
for 105 minutes at tt beside other runs.

A delay cell without the completion keepers, which would have cut the interpolator by 420 transistors, was
tried in the vernier bench. At tt the fast loop gained only 27 ps a passage on the slow one, and at ss the
LSB was 31.8 ps, under the 32 ps limit, so the keepers stay.

## Run times

The times below are wall times in the signoff run of `.ci/run` on a clean clone of the commit that set the
40 ps cap, on eight cores with up to eight runs side by side. That run took 101 minutes in all. The architecture's budgets are exceeded because the delay cell has 24 transistors
where the budget assumed 12, so the interpolator has 1438, and because the model's evaluation takes 80 % of
a run. The overruns are on the pending list.

| Bench | Corner | Run time | Budget |
|---|---|---|---|
| vernier | tt, ss, ff | 7 to 8 min | 2 min |
| vernier | 20 mismatch samples at tt | 4.7 min on average, 5.7 at most | 2 min |
| dll1_lock, dll2_lock | tt, ss, ff | 19 to 20 min | 8 min |
| whole | tt, ss, ff | 41, 38 and 45 min | 15 min |
| typical | tt | 56 min | 20 min |
| bad_inputs | tt | 43 min | |
| logic_cases | none | 3 s | |

The spec check took 89.5 minutes of that run, and signoff starts its runs in the order of the rows, so the
sweep at typical began 34 minutes in, once the vernier runs and the first lock runs had ended.

## Tuning range

The vernier bench's trim sets vc of each delay line so that its delay is one period plus its pump's static
phase error, so the vc it finds is the control voltage at lock. The architecture budgets vc at lock between
0.35 V and VDD − 0.35 V at every corner.

| Corner | vc1 (12 cells) | vc2 (11 cells) | Within budget | Run |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0.595 V | 0.573 V | yes | vernier at tt |
| ss, 1.08 V, −20 C | 0.760 V | 0.698 V | no, vc1 is 30 mV over 0.73 V | vernier at ss, signoff run |
| ss, 1.08 V, 85 C | 0.884 V, not settled | 0.759 V | no | vernier at ss with --at temp=85 |
| ff, 1.32 V, 85 C | 0.537 V | 0.516 V | yes | vernier at ff, signoff run |
| ff, 1.32 V, −20 C | 0.520 V | 0.504 V | yes | vernier at ff with --at temp=−20 |

The cell is too slow at the slow corner once it carries its real loads (tap inverter, keepers, wiring): the
first characterisation, on a light three-cell chain, gave 322 ps at VDD − 0.35 V, while the loaded line
needs more than 0.73 V for 417 ps. The starving devices must be made wider, with the loop cells, the
channel loads and vc_bias after them; this is on the pending list. At ss and 85 C the trim had not settled
after six steps (delays 5.044 and 5.033 ns), and the bench now allows ten.

At ff and −20 C the core produced no edge at either ring output, although the first stage of cell A in both
rings switched. The likely cause, not yet confirmed, is the launch pulse, whose width is set by a fixed RC (a
long nmos on a 3.6 um capacitor, about 0.45 ns at tt) and not by the cell delay, so that the first pulse
dies in the rings. The launch width should follow τ2 as the ring pulse does; this is on the pending list.
