# GARVI

GARVI is a gated, auto-resetting vernier fine interpolator for a calorimeter timing channel, on IHP SG13G2
(sg13_lv devices, 1.2 V). A hit is a START edge followed by a STOP edge up to one phase step (416.7 ps) later.
START launches a pulse in a slow ring of three loop cells (τ2 τ2 τ2) and STOP one in a fast ring (τ1 τ2 τ2).
On each passage the fast pulse gains about τ2 − τ1 = 37.9 ps on the slow one, an arbiter finds the passage
on which it overtakes the slow one, and a Johnson counter clocked by the fast ring holds the count. The
conversion control then captures the code, clears both rings and arms the channel again.

The cell delays come from two delay-locked loops on the 200 MHz reference: DLL-1 locks 12 cells to one period
(τ1 = 416.7 ps) and DLL-2 locks 11 cells (τ2 = 454.5 ps). Their control voltages bias the ring cells of eight
channels. A loop cell is eight copies of the line cell, and at fixed biases its delay difference between the
two biases follows the line cell's (the replica row). Each conversion pulls the shared biases, so the gain
per passage is close to τ2 − τ1 but not equal to it. Over the vernier runs at tt, ss, ff and the five
crossings of the specification's ranges it lies between 33.9 and 38.2 ps (runs named under Results), and a
phase step holds 11 or 12 codes (12, 11 and 12 at tt, ss and ff in the CI run of 3787657). Codes must
therefore be scaled by a calibrated gain, not by the nominal 37.9 ps.

```
                 clk (200 MHz)
                      |
          +-----------+-----------+
          |                       |
   dll12: 12 cells          dll11: 11 cells
   pfd, charge_pump,        pfd, two charge_pumps,
   vc_bias                  vc_bias
          | vc1, vbp1             | vc2, vbp2        to eight channels
          +-----------+-----------+
                      |
   START --> slow loop: loop_cell τ2, τ2, τ2 --slow--+
                                                      +--> arbiter --> done
   STOP  --> fast loop: loop_cell τ1, τ2, τ2 --fast--+
                      |
                   fastclk --> johnson_counter --> code
                      |
   clk, done, started --> conversion_ctrl --> arm, clear, valid, overflow, timeout, orphan, busy count
```

## Results

Every figure below comes from the CI run of commit fb662fe on a clean clone, on the transistor netlists
(schematic, no layout yet), unless the row names another run. Rows not yet met are listed in
`signoff/pending` with their best figure. The LSB follows the reference only where both DLLs lock, and in
this run both lines were not found locked before the first hit of the whole bench at any corner.

| Row | Bench, corner | Figure | Limit |
|---|---|---|---|
| lsb_mean | vernier at tt, ss, ff | 35.67, 38.11, 34.04 ps | 32 to 44 ps |
| dnl | vernier at tt, ss, ff | 0.394, 0.214, 0.213 LSB | 0.5 LSB |
| lsb_sigma | vernier, 20 mismatch samples at tt | not met: σ/mean 0.238 over 19 samples (LSB 19.2 to 54.4 ps, computed from their printed LSBs), one sample stopped the bench | σ/mean 0.15 |
| vc window | vernier at tt, ss, ff | vc1 0.493, 0.683, 0.398 V; vc2 0.474, 0.626, 0.382 V | 0.35 V to VDD − 0.35 V |
| static phase error | vernier pump search at tt, ss, ff | DLL-1 0.61, 1.78, 1.94 ps; DLL-2 0.99, 0.50, 2.46 ps | 3 ps |
| replica | vernier at tt, ss, ff | 0.003, 0.000, 0.000 % | 0.7 % |
| loop period | vernier at tt, ss, ff | slow 1473, 1555, 1436 ps; fast 1435, 1516, 1400.3 ps | 1.4 to 1.6 ns |
| function | whole at tt, ss, ff | not met: 2, 1 and 3 code errors | 0 |
| DLL rows | whole at tt, ss, ff | not met: only DLL-1 at tt (456.6 ns, 4.68 ps, overshoot 66.1 ps) and DLL-2 at ss (411.7 ns, 4.51 ps, 6.39 ps) were found locked; the 40 ps step cap scatters the line delays by 9 to 23 ps rms | 1000 ns, 15 ps, 15 ps |
| power | whole at tt | not met: 1.434 mW (transistors; the logic's estimate is still to be added) | 1.0 mW (0.85 mW for the transistors) |
| function_sweep | typical at tt | 0 of 12 hits wrong | 0 |
| bad_inputs | typical at tt | 0 wrong of five, including a START 0.2 ns after arm rises (no VALID) | 0 |
| codes_to_fifteen, orphan_stop, busy_count, late_stop | logic_cases | 0, 0, 0, 0 | 0 |

The vernier bench trims each line to one period with ideal bias sources, so its LSB and DNL hold where the
DLLs lock. At the five crossings of the specification's ranges (vernier runs of commit 2185c78, outside
CI) the LSB is 33.9 to 38.2 ps and the static phase errors 0.20 to 2.23 ps, while the DNL at ff_1v08_85
(0.607 LSB) and the fast loop period at ff_1v32_m20 (1397.2 ps) are missed.

## Blocks

| File | Block |
|---|---|
| circuits/delay_cell.sp | current-starved cell: starved, plain, plain inverters twice, with completion keepers (28 transistors) |
| circuits/vc_bias.sp | pmos starving bias from vc |
| circuits/pfd.sp | phase-frequency detector with its switch drivers |
| circuits/charge_pump.sp | charge pump of two identical nmos cells, current set by a replica of the starving device |
| circuits/dll12.sp, circuits/dll11.sp | the two delay-locked loops |
| circuits/loop_cell.sp | ring cell, eight copies of the delay cell |
| circuits/edge_detector.sp | ring pulse regenerator, width from one dll-2 cell |
| circuits/vernier_loop.sp | capture (nand pair, set delayed behind it), launch, three loop cells, regenerator |
| circuits/arbiter.sp | edge-set request latches and grant |
| circuits/vernier_core.sp | both loops, the fast capture's close, the arbiter and bias decoupling |
| circuits/channel_load.sp | bias load of one further channel, its starving gates and decoupling |
| circuits/garvi.sp | the analog part: both DLLs, one core, seven channel loads |
| rtl/johnson_counter.sv, rtl/conversion_ctrl.sv | counter, overflow, orphan and launched flops, conversion control |

The logic runs in the benches through d_cosim and Verilator (`rtl/garvi_logic.sv` is the wrapper with one
input and one output vector). Codes 1 to 15 are valid. A sixteenth passage raises overflow and ends the
conversion, a conversion that sees no done within eight reference cycles of the synchronized started raises
timeout, and a fast ring launched without a slow one (a STOP whose START was lost) raises orphan. A conversion
whose fast ring has not launched one reference period after started (a START with no STOP) ignores done and
ends with timeout. None of these raises VALID, and each re-arms the channel. Every START that arrives while
the channel is busy adds one to the busy count. After reset the channel waits 100 reference cycles for the
DLLs to lock.

Each line's preset charges vc to VDD and pulls vbp low only while rstn is low, so rstn must be held low
while the supply ramps and released only once VDD is within its range. The whole-circuit benches ramp VDD
in 20 ns and release rstn at 38.5 ns, 18.5 ns after the ramp ends. A DLL whose rstn rises with the supply
is never preset and does not lock.

The core's started output is also the node that launches the slow ring, and the fast loop carries one
sg13g2_buf_1 input on its own started as a dummy. The two launches therefore match only while started drives
exactly one sg13g2_buf_1 input, placed at the core, and the conversion control connects behind that buffer,
as in every bench. Any other load on started moves every bin edge, so the conversion control's inputs must
not be wired to the port directly.

## Running

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Verilator, Python 3 and the
sign-off command `signoff`, which judges every row. Only a `SIGNOFF PASS` verdict is signed off.
`make venv` sets up the Python environment (NumPy, pytest and matplotlib) and `make logic` builds the conversion
control for ngspice's d_cosim with Verilator.

| Command | What it runs | Run time |
|---|---|---|
| `make unit` | the measurement code's tests | seconds |
| `make typical` | whole circuit at typical: power-up, lock, the sweep of one phase step and the bad inputs | about 80 min |
| `make codedensity CORNER=ss_1v08_m20` | vernier core bench: trims, pump search, code density, filtered bins and DNL | 8 to 10 min |
| `make test` | the tests, then `signoff run` on each configuration and the pending list | about 90 min on eight cores (86 min in the run above: the spec check 80 min, the planted faults 6 min) |
| `signoff sim benches/crossings.toml BENCH --corner NAME` | one bench at a crossing of the specification's ranges (outside CI) | as the bench |

`.ci/run` installs what is missing and runs `make venv` and `make test`.

Some figures are computed from simulated ones rather than simulated themselves: the LSB is the mean gain of the
fast edge on the slow one per passage over a short and a long conversion, the DNL comes from the bin edges that a bisection of Tf finds,
the eleventh edge's predicted error from the crossing times of the top conversion and its found error from two conversions that step on the lag at passage 11, power is the mean of
supply voltage times current over a 200 ns window, the lock wait ratio is the logic's wait over the later
DLL lock time, and the loop gains and lock times at the crossings in the design notes are read from the
lock runs' error ratios.

## Documents

`doc/design_notes.md` keeps each design failure with its cause and fix, and the run time of each bench.
`doc/design_review.rst` keeps the review of the plan, with the run that covers each case.
