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
measured. The long conversion runs thirteen crossings where it ran fifteen, still one past code 12.

The whole-circuit benches first ran at reltol 2e-3, which the stretch above took in 526 s against 629 s,
but in the next signoff run the whole bench at tt stopped at 128.5 ns with a time step too small. They are
back at the default reltol, and their step cap is 40 ps where the architecture plans 20 ps. The codes come
from the arbiter in the circuit, and on its edges the truncation-error control, not the cap, sets the step. On the same stretch a 50 ps cap cut the time points from 7925 to
4237 and the Newton iterations from 32934 to 21102. At 20 ps the typical bench, before it was split, ran
for 105 minutes at tt beside other runs.

A delay cell without the completion keepers, which would have cut the interpolator by 420 transistors, was
tried in the vernier bench. At tt the fast loop gained only 27 ps a passage on the slow one, and at ss the
LSB was 31.8 ps, under the 32 ps limit, so the keepers stay.

### The pump's offset moved with the corner

The first pump set its cascode bias by an I·R drop across rhigh, so its static phase error ran from +33 ps
at ss to −38 ps at ff (review case R14). Four pump arrangements were tried at tt, ss and ff with the pump
search, before the present one:

| Arrangement | Static phase error | Cause of the error |
|---|---|---|
| mirror, switch, cascode, steering to a dump | −35.8 ps at tt | the cascode after the switch holds about 250 fF on its floating source, so the up charge reaches vc as a long tail |
| the same with cross-coupled make-before-break latches | −13, −18, −22 ps (ss, tt, ff) | the nor2 latch pulls up slower than the nand2 latch |
| complementary steering, switches at the mirror drains | −2 to −15 ps | the off branch's cascode source floats and takes its charge back from the other branch at the next edge |
| identical nmos cells, switch in the drain | −0.75 to −16.5 ps | the cell's charge moves 2.8 % over its output range |

The pump now has two identical nmos cells with the switch in the mirror source, whose charge moves by
0.45 % over the output range. The up cell drives vc through a pmos mirror that a 1.4 uA standing current
keeps alive, and an equal cascoded sink cancels that current at vc. The detector's reset gates take both
series orders of its inputs, and it has no trim load. Inside a subcircuit a node named gnd is ngspice's
ground, which made one latch look stuck until it was renamed.

Across the corners and crossings the pump search of the final pump (three times the reference current of
the first cut, 1 pF on each of its bias lines) gives −1.5 ps at tt and up to +3.4 ps (ss_1v08_m20) and
−4.2 ps (ff_1v32_85) for DLL-1, so the 3 ps aim is missed at four of eight corners. The new cell locks at vc
0.38 to 0.70 V, nearer both ends of the window than the first cut's, where the pmos mirror runs short of
headroom at ss and the pump current is 40 % lower at ff, so fixed charge errors weigh more. A 42 um pmos
mirror traded the two (+1.95 ps at ss, −4.40 ps at ff). The vc preset pmos leaked 40 nA into vc at ff and
85 C at L = 0.13 um, worth 1.6 ps of phase error; it is now drawn at L = 0.5 um (4 nA).

The remaining error had three parts. The up cell's drain sits on the mirror's gate and the dn cell's on vc,
so at ff (mirror node 0.86 V, vc 0.40 V, cells in weak inversion with a cascode gain of about 25) dn was
1.9 % weaker than up, and at ss (mirror node 0.33 V, vc 0.68 V) up fell 3.5 % short of dn, because pcasc
dropped to 0.10 V under a full up current and the output cascode left saturation. Every such mismatch
counts for as long as up and dn are both on, and that overlap was 339 ps at ss and 129 ps at ff, because the
detector's flops also drove the inv_4 drivers. The standing sinks also leaked 15 nA into vc at ff. Each
arrangement below was run with the DLL-1 pump search at the vc of the vernier run (a short bench of the
vernier bench's trim and search):

| Arrangement | ss_1v08_m20 | ff_1v32_85 |
|---|---|---|
| pump and detector of f3fb760 | +3.37 ps | −3.61 ps |
| cell mirrors and cascodes at L = 1 um | not run | −4.33 ps |
| reset stacks and pull-downs twice as wide | +2.96 ps | −3.03 ps |
| the same with both mirrors at 42 um and both output cascodes at 84 um | +1.70 ps | −3.98 ps |
| a buf_2 between each flop and its driver, pump as before | +2.51 ps | −2.97 ps |
| wide reset path, buf_2, output cascodes at 84 um, xmpcd at 6 um, sinks at L = 4 um | +1.68 ps | −1.74 ps |
| the same with buf_1 | +1.93 ps | −2.33 ps |

The second last is kept. The overlap fell to 260 ps at ss and 96 ps at ff, pcasc holds 0.19 V at ss, and
the rest current into vc at ff is 10 nA. With the full trim and search both DLLs are within 3 ps at every
corner and crossing, the worst being −2.24 ps (DLL-2, ff_1v08_85):

| Corner | DLL-1 | DLL-2 | (up − dn)/dn at vc1 |
|---|---|---|---|
| tt_1v20_27 | −0.64 ps | −0.95 ps | +0.6 % |
| ss_1v08_m20 | +1.54 ps | +0.57 ps | −2.2 % |
| ff_1v32_85 | −1.84 ps | −1.95 ps | +2.0 % |
| ss_1v08_85 | +0.82 ps | +0.25 ps | −3.6 % |
| ff_1v08_85 | −1.81 ps | −2.24 ps | +1.0 % |
| ff_1v32_m20 | −1.17 ps | −1.41 ps | +1.7 % |
| ss_1v08_m20_rcbcs | +1.46 ps | +0.42 ps | −2.0 % |
| ff_1v32_85_rcwcs | −2.00 ps | −2.00 ps | +2.0 % |

The pump's current at lock is within 1.5 % of the previous one at each corner, so the loop gain does not
change. The detector draws 13.9 uA more at tt (47.7 against 33.8 uA, 8.7 uA of it in the two buf_2) and the
pump 2.4 uA less, about 25 uW more for the two DLLs. The mismatch at ff is still there and only its weight
is less; equal drain voltages or regulated cascodes would remove it, but the mirror node at ss has no
headroom for either.

### The ring pulse died in the cells

A pulse of about τ2 must cross three loop cells on every passage at a 1.4 to 1.6 ns period. Four cells were
tried in a pulse test (a train of such pulses from a buffer into a line of cells, width measured after each
cell):

| Cell | Result | Cause |
|---|---|---|
| two starved inverters with floors, 12 transistors | a 650 ps pulse dies within four cells at tt, ss and ff | a starved node swings over about twice its own part of the delay, so the trailing edge meets nodes that have not settled |
| the same with input-gated completion keepers | 1.8 times slower | the keeper holds the node against the starved path over most of the slow input edge |
| each starved inverter followed by a restoring inverter, 16 transistors | pulse shrinks 150 to 250 ps a cell at ff_1v32_85 | a rising edge crosses only nmos-starved nodes and a falling one only pmos-starved nodes, so the width drifts with the nmos to pmos ratio |
| starved, plain, plain, starved, plain, plain, 20 transistors | 600 ps shrinks to 138 ps over three cells at ff_1v32_85 | when a switch closes, the starved node shares its charge with the channel of the long starving device (about 1.6 times the node's capacitance), passes its midpoint at once and needs 300 to 400 ps for the rest of the swing |

The cell now has the last order with a completion keeper at the least width on each starved node (a stack
gated by the half's own sharp input and by the restored node), 28 transistors. A 600 ps pulse narrows by 4
to 30 ps a cell and the cell's delay in a ring is within 0.19 % of its delay in the line at all eight
corners and crossings. The keepers cost 12 % of the delay and the two added inverters about 110 ps a cell at
ss_1v08_85, so the range at vc = VDD − 0.35 V is 395 to 407 ps at the ss corners against the 354 ps aim.
The line power rose from 16.7 to 24 uW a cell at tt.

### A replica from fingers was fast

A loop cell built with every device as eight times its fingers was 21 % faster than eight line cells with
eight times their loads, because in the kit's PSP models an eight-finger device has 6.45 times the gate
and 6.47 times the drain capacitance of one finger. The loop cell is now eight copies (m = 8) of the line
cell, which scale exactly (replica error 0.000 to 0.005 % at every corner, vernier runs). Mismatch of
m = 8 copies over 30 samples was 0.56 % against 0.57 % for eight separate devices.

### Every hit read orphan

In the first whole-circuit run of the new tree every hit raised orphan. With run low, the regenerator's
armed latch was bistable while the ring input sat high, so the ring a = b = c = 1 was a DC solution, and
the deck's operating point found it. Every rise of run then passed the ring to fastclk and the arbiter
raised done before the hit. The armed latch is now a nand3 with the enable, which drains the ring whenever
run is low.

### The DLL lines lost edges while vbp settled

After power-up vbp starts at VDD, and one vc_bias pulled the channels' 15 pF (vbp1) and 31 pF (vbp2) down
so slowly that the lines carried no edge until 87 ns (DLL-1) and 237 ns (DLL-2), and later lost an edge at
the last tap when vbp lagged vc by 0.18 V. With the new cell the locked edge depends on vbp (+14 ps/mV at
tt, +19.5 ps/mV at ff_1v32_m20, against −10.6 and −14.9 ps/mV on vc), so a vbp shared by the line and the
channels overshot by 390 ps at ff_1v32_m20. The line has its own vc_bias (vbpl), and the channels' vbp
comes from four (DLL-1) and six (DLL-2) copies. Each mV between the two moves a channel cell by about 1.1
to 1.5 ps against the line, and vbpl's lag gives the 38 to 76 ps overshoots at ff in the lock runs.

### The loop gain spread fourfold

The first lock runs of the new pump overshot by 94 ps at ff_1v32_85. The pump's bias lines carried 2 pF
each on one 3.3 uA reference, so they lagged vc during acquisition and the pumps sank two to three times
their small-signal charge. With three times the reference current and 1 pF on each line the overshoot at
ff_1v32_85 fell to 0.2 ps (DLL-1, first cell). With the 28-transistor cell the line slope at lock runs from
4.8 ns/V (ss_1v08_85) to 31.4 ns/V (ff_1v32_m20) for 12 cells, and the replica pump follows only the cell
current, so the loop gain per cycle is 0.02 to 0.05 at ss_1v08_85 and up to 0.23 at ff. At ss_1v08_85 the
lines enter the 15 ps band only at about 510 ns (DLL-1) and 600 ns (DLL-2), past the 511 ns lock wait of
100 reference cycles, which would need about 150 cycles. The wait stays at 100 cycles for now, because 50
more cycles add 250 ns to every whole-circuit run, and the lock_wait row holds it at the three corners. A
pump current that follows the inverse of the line slope is the fix still to be made.

### The conversions pull the biases

Each conversion raises vc2 by about 2.5 mV and lowers vbp2 by a similar amount (vernier runs, 1.3 to 3.7 mV
on vc and 1.4 to 5.1 mV on vbp over the corners, against the 0.3 mV budget). The long starving devices sit
in triode at rest and in saturation while they switch, so their gate charge changes by much more than the
decoupling can absorb. The dll-2 cells then run about 1 % fast from the second passage on, the LSB comes
out 34 to 36 ps at tt and ff against 37.9 ps, and the eleventh edge lands 29 ps early at ff. In the whole
circuit the lines move by 20 to 75 ps after the hits and recover over about 100 ns. Shorter starving
devices, or a kick balanced between vc1 and vc2, are the remedies still to be tried.

### A START with no STOP paired with a later STOP

After a START with no STOP the fast capture stayed armed, and a hit 9 ns later gave VALID with code 7
(review case R23). The fast capture now closes one dll-2 cell after the slow capture, and the logic keeps
a launched flag: a conversion whose fast loop has not launched one clk period after started is stray, and
its done, overflow and orphan are ignored until the eight-cycle timeout ends it. In the logic cases bench
two such STARTs with a hit 12 and 33 ns later give no VALID (late_stop_errors 0; 2 with the logic before
the guard).

### Two STARTs while busy counted once

The busy flag was held in reset while a second START arrived in the same conversion (review case R24). A
toggle on START, a two-flop synchronizer and an edge detector now count every START while busy.

### A START as arm rose was taken late

In the signoff run of f3fb760 a START 0.2 ns after arm rose at the core, with Tf = 302 ps, read code 4
with VALID where 8 or 9 is right (review case R22). The core alone, with its biases held at the trimmed vc,
was run with the START swept in 10 ps steps from 0.3 ns before to 0.5 ns after arm's edge and the STOP 300
ps later. The kit latch that held ready (sg13g2_dllrq_1) takes 206 ps from D to Q at tt, so a hit that
closed it after its inside had turned still let ready rise, and ready then set started through the set
gate while the hit was high. started then followed ready, not the hit:

| Corner | START to started, START long after arm | STARTs taken late | Latest | Code error |
|---|---|---|---|---|
| tt_1v20_27 | 106.2 ps | 187 to 338 ps after arm | +157 ps | −4.15 LSB |
| ss_1v08_m20 | 166.5 ps | 300 ps to past the sweep's end | +283 ps | −7.47 LSB |
| ff_1v32_85 | 76.2 ps | 135 to 235 ps after arm | +104 ps | −2.74 LSB |

The STOP met the same window in the fast loop. Three buffers on the latch's input were not enough (ready
still came 228 ps after the hit). ready is now a nand pair held closed by nor(hit, hitd), where hitd is
the hit through five buf_1 (294 ps at tt) and sets started, so the pair has about 170 ps at tt to settle
before the set. Holding the pair until hitd falls keeps it from reopening on the hit's falling edge. Over
the same sweep every offset then gave a capture within 2 ps of the late START's or none at tt and ff, and
one offset at ss came 2.2 ps late. A sweep in 0.3 ps steps at tt still shows a metastable window about
0.7 ps wide (219.1 ps after arm: 87 ps late). START to started is now 399, 630 and 286 ps at tt, ss and
ff, and the five buffers in each loop's timed path add an offset between the captures under mismatch that
has not been measured. A hit must be wider than the buffer chain (0.3 ns at tt, 0.46 ns at ss), or the
pair reopens before hitd rises; the benches' hits are 0.5 ns wide.

### Bad inputs run in the typical bench

The bad inputs had a bench of their own, which repeated the power-up and the 500 ns lock of the typical
bench and took 43 minutes. They now follow the sweep in the typical bench (a hit in the lock wait, a second
START in a conversion, a START 0.2 ns after the clk edge that raises arm with Tf = 300 ps, an overflow, and a
START with no STOP followed by a hit 20 ns later), which saves one power-up at the cost of a longer typical
run. The busy hit's code must equal the plain hit's at the same Tf, and every code is judged against the
nominal LSB T/132 and the arbiter threshold, not a line fitted to the run's own codes (review case R20).
Judged that way the previous build's typical run had one error (Tf = 101.1 ps read code 4), because its
threshold lay about 17 ps early.

### Reset released on the sampling edge

With the lines' larger vc preset devices on rstn, the bench's buf_1 delayed the release to 41.7 ns, past
the clk edge that samples it, so arm rose a period late and the first hit met arm low. The bench now
releases rstn at 38.5 ns, mid-cycle, through a buf_4 (39.0 ns at tt and 39.2 ns at ss, short runs of the
whole deck). A reset driver on the chip must carry the same load.

### Step cap

The step cap of the whole-circuit decks was compared on the previous build at tt (whole bench, 840 ns):

| Figure | 20 ps cap | 40 ps cap | 100 ps cap |
|---|---|---|---|
| codes at Tf 63, 213 and 403 ps | 2, 6, 11 | 2, 6, 11 | 2, 6, 12 |
| DLL-1 lock, phase error, overshoot | 266.9 ns, 5.71 ps, 0.66 ps | 271.9 ns, 8.72 ps, 0.41 ps | 456.9 ns, 7.62 ps, 25.8 ps |
| DLL-2 lock, phase error, overshoot | 362.0 ns, 1.45 ps, 0.76 ps | 367.0 ns, 1.34 ps, 0.82 ps | 397 ns, 8.55 ps, 7.23 ps |
| power | 1.101 mW | 1.105 mW | 1.126 mW |
| timepoints, Newton iterations, run time | 44647, 190975, 2570 s | 27135, 134473, 1510 s | 21784, 124111, 1424 s |

The 40 ps cap is kept: the codes agree with 20 ps and the DLL figures within 5 ns and 3 ps, in 0.59 of the
time. At 100 ps a code moves and the DLL delay wanders by ±20 ps. Reltol 2e-3, trapezoidal integration and
xtrtol 10 each saved 5 to 10 % of the iterations on the first 150 ns but moved the DLL delays in the lock
transient by up to 5.7, 30 and 8 ps, so the decks keep gear integration at the default tolerances.

### The DLL rows read the solver's scatter

In the signoff run of f3fb760 neither line was found locked before the first hit at any corner, although
both sat at one period on average. Over the 20 cycles before the first hit the line delays of the whole
bench averaged −0.6 and −0.8 ps from 5 ns at tt, −0.4 and −13.1 ps at ss and −5.4 and +0.8 ps at ff, but
scattered from cycle to cycle by 10 to 12 ps rms at tt, 3 to 9 ps at ss and 22 to 23 ps at ff, while vc1
moved by less than 0.3 mV (about 7 ps) over those cycles. The scatter is the solver's: with the 40 ps step
cap the tap edges, which rise in about 80 ps, are taken in two steps. The DLL-1 lock deck (line, pump and
eight channels' load) was run at tt three ways over 450 ns:

| Integration and step cap | Delay after 350 ns, mean and rms | Cycle to cycle | Time points | Run |
|---|---|---|---|---|
| trapezoidal, 10 ps | −1.46 ps, 0.45 ps (still settling) | 0.05 ps | 46097 | DLL-1 lock run of the final cell |
| gear, 40 ps, as in the whole bench | +1.57 ps, 4.70 ps | 4.48 ps | 15317 | lock deck with the whole bench's settings |
| gear, 20 ps | −1.93 ps, 0.31 ps | 0.13 ps | 23710 | the same at 20 ps |

A 20 ps cap, which the architecture plans, takes the scatter out for 1.55 times the time points; gear at
40 ps with trtol at 1 had not finished after 27 minutes, against 15 for the 20 ps cap, and was stopped. The
whole bench stays at 40 ps for now, because at the 1.7 times the run time measured on the previous build its
runs would take 60 to 95 minutes, so the six DLL rows stay pending with the scatter as their cause.
Without it, DLL-2 at ss would still be 13 ps short at the first hit, and DLL-1 at ff overshoots by about 25
ps in its lock deck (the lag of vbpl), so these two remain to be mended in the circuit. In the CI run of
fb662fe, with the revised pump and detector, the scatter let one line through at two corners: DLL-1 at tt
(lock 456.6 ns, phase error 4.68 ps, overshoot 66.1 ps) and DLL-2 at ss (411.7 ns, 4.51 ps, 6.39 ps).

### A planted fault stopped the vernier bench

In the CI run of f3fb760 the planted fault that puts the fast ring's first cell on the DLL-2 bias was not
seen as caught. With the fault the fast loop gains about 76 ps a passage, so eight crossings cover the
phase step and there is no eleventh bin edge, and the bench's bisection of that edge stopped it with an
error, so no LSB reached the lsb_mean row. The bench now says so and skips that bisection where the step
holds fewer than eleven crossings. At ff the long conversion then asked for a STOP 748 ps after START,
which the fast capture refuses, because it closes about one dll-2 cell after START. The long conversion is
now repeated one crossing shorter while its STOP is refused, down to the fewest crossings that cover the
step.

### Vernier bench run time

The vernier bench took 13.8 to 16.8 minutes a corner and 3.8 minutes a mismatch sample. Its trims now
start from the vc, slope and vbp found at each corner, a .nodeset on vbp holds the first line deck's
operating point (sample 7 of the signoff run had lost it there), the line decks stop once the edge has
left both lines, one pump search a line replaces two or three, the threshold bisection runs 5 steps over
±12 ps (the same 0.75 ps grid) and widens only where the boundary lies outside, and the eleventh edge comes
from two conversions that step on the lag at passage 11, which is the arbiter's decision lag found by the
threshold runs. A mismatch sample's long conversion ends after its last crossing. Against the runs of the
signoff run of f3fb760 every figure moved by less than its resolution (LSB by at most 0.007 ps, DNL by
0.0013 LSB, the eleventh edge by 0.1 to 0.6 ps), and the runs at tt, ss and ff took 450, 478 and 460 s
against 825, 998 and 1006 s, with the machine loaded by ten to fourteen runs. A 10 ps step in the long
conversion nearly halved its time but moved single decrements by up to 0.81 ps, so the 5 ps step stays.

### Power over the limit again

The whole bench measures power over the 200 ns around its last hit, which reads code 11, so the figure
holds the longest conversion of the three. With the 16-transistor cell the whole circuit drew 1.052 mW at
tt, and with the 28-transistor cell 1.408 mW (whole runs of the integrated tree, tt). At tt each DLL draws
about 0.47 mW with its line held at lock (line of 13 cells and tap inverters 315 to 335 uW, vc_bias 52 to
63 uW, pump 36 to 59 uW, detector and drivers 40 to 50 uW), so the two DLLs alone take 0.95 mW. A
conversion takes 20 pJ at code 3 and 108 pJ at code 16 in the core (vernier run at tt), which is 0.1 to
0.5 mW at 5 MHz. The detector's drivers were halved and the front dummy cell of each line removed. The
line cell's power and the loop cells' scale factor, which sets the conversion energy against the mismatch,
are still to be traded.

### The LSB spread under mismatch

The LSB's spread over 20 mismatch samples at tt stays far over the 0.15 of its mean that the lsb_sigma row
allows:

| Build | σ/mean | LSB range | Run |
|---|---|---|---|
| first build, starving devices at L = 0.5 um | 0.235 | 27.1 to 63.2 ps | signoff run of the first build |
| starving devices sized by L√I, loop cells of eight copies | 0.307 (18 of 20 samples) | 17.1 to 51.4 ps | signoff run of f3fb760 |
| the same, second draw (seed 7) | 0.342 (19 of 20 samples) | 16.3 to 53.9 ps | `signoff sim ... vernier --samples 20 --seed 7` at tt |
| the same loop cells, revised capture, vernier bench with a vbp nodeset | 0.238 (19 of 20 samples) | 19.2 to 54.4 ps | CI run of fb662fe, from the samples' printed LSBs |

The plan's matching of the starving devices gives about 4.5 ps of period-difference sigma, while the
samples spread by 10 to 10.5 ps, so most of the spread now comes from the devices outside the loop cells:
the capture, launch and regenerator gates and the arbiter, which are kit cells at their least size and
whose delays add directly to each loop's period. Three of the forty samples failed: one lost its operating point at
vbp1 in a trim deck, and two gave no done, because their fast loop did not gain on the slow one. In the CI
run of fb662fe sample 20 stopped the bench because its fast loop gained only 6.25 ps a passage, so that
signoff gave the row no figure; the 0.238 is computed from the other nineteen. The loop cells did not
change between the two runs. Whether the move from 0.307 comes from the draw, which the capture's added
cells may reshuffle, or from the bench's vbp nodeset was not separated, so it is not counted as a gain. Gates on
the slow edges of 1 um² or more (review case R17) are the next step.

## Run times

The times below are wall times of the runs in the CI run of commit fb662fe on a clean clone, on eight cores
with up to eight runs side by side, read from the run folders under build/signoff. They add up to about 331
core-minutes with the planted faults, against the architecture's 200, and the longest run took 80 minutes,
against 35. The CI run took 86 minutes from set-up to verdict.

| Bench | Corner | Run time | Before (signoff run of f3fb760) | Budget |
|---|---|---|---|---|
| typical | tt | 79.9 min | 69 min | 35 min |
| whole | tt, ss, ff | 51.3, 36.4 and 62.8 min | 46.7, 35.8 and 55.8 min | 20 min |
| vernier | tt, ss, ff | 8.8, 9.5 and 9.2 min | 13.8, 16.6 and 16.8 min | 4 min |
| vernier | 20 mismatch samples at tt | 2.8 min on average, 4.1 at most, 55.8 min in all | 3.8, 5.1 and 75.6 min | 2.5 min |
| planted faults | vernier at tt, ss, ff and logic_cases | 16.9 min in all | about 45 min | |
| logic_cases | none | seconds | | |

The whole-circuit benches grew from 23 to 47 minutes at tt with the 28-transistor cell (whole runs at tt
of the integrated tree with 16 and 28 transistors a cell), because every line cell and every loop cell
gained twelve devices and the keepers add time steps on each edge. The typical and whole runs took 7 to 15
% longer than in the run of f3fb760; the capture's ten added buffers are few beside 1438 transistors, and
the two runs were not repeated on an idle machine to separate the cause from the machine's load. The
vernier bench's cuts are in "Vernier bench run time" above. The overrun is on the pending list.

## Tuning range

The lock table below is for a line of 28-transistor cells with the loads of dll12 (the next cell, an
sg13g2_inv_1 tap and 2 fF of wire), vc from a source and vbp from vc_bias, at a 5 ns period, on a 50 mV
grid of vc, interpolated. The slope is that of the whole line's delay against vc at lock. The vernier
columns are the trimmed vc of the vernier bench (runs of the final core, one per corner; the crossings are
run outside CI with `signoff sim benches/crossings.toml vernier --corner NAME`).

| Corner | vc1 at lock, 12 cells | vbp1 | Slope, 12 cells | vc2 at lock, 11 cells | vbp2 | Cell delay at vc = 0.35 V, VDD − 0.35 V | vc1, vc2 in the vernier run |
|---|---|---|---|---|---|---|---|
| tt_1v20_27 | 0.495 V | 0.646 V | −24.1 ns/V | 0.476 V | 0.660 V | 1020, 240 ps | 0.493, 0.474 V |
| ss_1v08_m20 | 0.685 V | 0.362 V | −6.3 ns/V | 0.630 V | 0.405 V | over 1090, 398 ps | 0.683, 0.626 V |
| ff_1v32_85 | 0.399 V | 0.871 V | −29.6 ns/V | 0.384 V | 0.881 V | 556, 168 ps | 0.398, 0.382 V |
| ss_1v08_85 | 0.697 V | 0.395 V | −4.8 ns/V | 0.621 V | 0.447 V | 1472, 407 ps | 0.698, 0.618 V |
| ff_1v08_85 | 0.415 V | 0.623 V | −20.1 ns/V | 0.395 V | 0.638 V | 575, 248 ps | 0.412, 0.393 V |
| ff_1v32_m20 | 0.422 V | 0.823 V | −31.4 ns/V | 0.408 V | 0.835 V | 704, 155 ps | 0.419, 0.406 V |
| ss_1v08_m20_rcbcs | 0.679 V | 0.367 V | −6.2 ns/V | 0.626 V | 0.408 V | over 1090, 395 ps | 0.676, 0.622 V |
| ff_1v32_85_rcwcs | 0.401 V | 0.869 V | −24.4 ns/V | 0.386 V | 0.880 V | 564, 170 ps | 0.400, 0.384 V |

vc at lock lies between 0.35 V and VDD − 0.35 V, and vbp is at least 0.36 V, at every corner and crossing.
The lock range does not hold its aim at the top: at vc = VDD − 0.35 V the cell gives 395 to 407 ps at the
ss corners against the 354 ps that a 15 % margin below τ1 needs, so at ss_1v08_85 the 12-cell line locks
33 mV below the top of the window and 2.4 % in delay from the end of the range. The two added inverters cost
about 110 ps a cell there, and a stronger cell moves the ff_1v08_85 lock to 0.35 V. The preset at vc = VDD
gives at most 369 ps a cell, under T/12, so each DLL only lengthens its line from reset.

## Crossed corners

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside
CI, with `signoff sim benches/crossings.toml BENCH --corner NAME`: the vernier bench (cell, loop cell,
rings, arbiter, pump search) and the DLL lock benches (pump, detector, line, bias load). The 28-transistor
cell's pulse test and lock table ran at the same corners.

| Corner | Vernier: LSB, DNL, slow/fast period | Static phase error DLL-1, DLL-2 | DLL lock runs (lock, phase error, overshoot) |
|---|---|---|---|
| ss_1v08_85 | 38.23 ps, 0.297 LSB, 1556/1517 ps | +0.90, +0.20 ps | no lock within 600 ns: DLL-1 −6.7 ps at 592 ns, DLL-2 −15 ps at 593 ns |
| ff_1v08_85 | 36.32 ps, 0.607 LSB, 1474/1437 ps | −1.91, −2.15 ps | not run with the final cell |
| ff_1v32_m20 | 33.94 ps, 0.259 LSB, 1432/1397 ps | −1.18, −1.85 ps | DLL-1 247.5 ns, 2.65 ps, 75.8 ps; DLL-2 352.5 ns, 3.93 ps, 3.43 ps |
| ss_1v08_m20_rcbcs | 38.05 ps, 0.140 LSB, 1553/1514 ps | +1.49, +0.39 ps | not run with the final cell |
| ff_1v32_85_rcwcs | 34.70 ps, 0.204 LSB, 1439/1403 ps | −2.23, −2.02 ps | not run with the final cell |

The vernier figures and static phase errors come from the vernier runs of commit 2185c78 (revised pump,
detector and capture; its pump search at the trimmed vc), 11 to 12 minutes a run beside the CI run, and
the lock runs from the DLL lock benches with the final cell and the pump of f3fb760, which were not
repeated. These failed: at ss_1v08_85 neither DLL locks within the 511 ns lock wait, because the line slope
there is a sixth of that at ff_1v32_m20 and the loop gain falls to 0.02 to 0.05 a cycle; at ff_1v08_85 the
DNL is 0.607 LSB from a partial last bin of 14.3 ps, over LSB/4, because the LSB is 4 % low; and at
ff_1v32_m20 the fast loop period is 1397 ps, 3 ps under 1.4 ns, and DLL-1 overshoots by 75.8 ps through the
lag of its line bias. The static phase error, over 3 ps at ff_1v08_85 and ff_1v32_85_rcwcs with the
previous pump, is now within 2.3 ps at every crossing. Each failure is on the pending list.
