# GARVI

GARVI is a gated, auto-resetting vernier fine interpolator for a calorimeter timing channel, on IHP SG13G2
(sg13_lv devices, 1.2 V). A hit is a START edge followed by a STOP edge up to one phase step (416.7 ps) later.
START launches a pulse in a slow ring of two delay cells (τ2 τ2) and STOP one in a fast ring (τ1 τ2). The fast
pulse gains τ2 − τ1 = 37.9 ps on each passage, an arbiter finds the passage on which it overtakes the slow one,
and a Johnson counter clocked by the fast ring holds the count. The conversion control then captures the
code, clears both rings and arms the channel again.

The cell delays come from two delay-locked loops on the 200 MHz reference: DLL-1 locks 12 cells to one period
(τ1 = 416.7 ps) and DLL-2 locks 11 cells (τ2 = 454.5 ps). Their control voltages bias the ring cells of eight
channels, so that the LSB follows the reference over process, supply and temperature.

```
                 clk (200 MHz)
                      |
          +-----------+-----------+
          |                       |
   dll12: 12 cells          dll11: 11 cells
   pfd, charge_pump,        pfd, charge_pump,
   vc_bias                  vc_bias
          | vc1, vbp1             | vc2, vbp2        to eight channels
          +-----------+-----------+
                      |
   START --> slow loop: loop_cell τ2, loop_cell τ2 --slow--+
                                                           +--> arbiter --> done
   STOP  --> fast loop: loop_cell τ1, loop_cell τ2 --fast--+
                      |
                   fastclk --> johnson_counter --> code
                      |
   clk, done, started --> conversion_ctrl --> arm, clear, valid, overflow, timeout, orphan, busy count
```

## Results

Every figure below comes from the signoff run of `.ci/run` on a clean clone of the commit that introduced the
40 ps step cap of the whole-circuit benches, on the transistor netlists (schematic, no layout yet). Rows not
yet met are listed in `signoff/pending` with their best figure.

| Row | Bench, corner | Figure | Limit |
|---|---|---|---|
| lsb_mean | vernier at tt, ss, ff | 38.04, 41.30, 38.34 ps | 32 to 44 ps |
| dnl | vernier at tt, ss, ff | 0.067, 0.617, 0.121 LSB (not met at ss) | 0.5 LSB |
| lsb_sigma | vernier, 20 mismatch samples at tt | not met: σ/mean 0.235 (LSB 27.1 to 63.2 ps) | σ/mean 0.15 |
| dll1_lock, dll1_phase_error, dll1_stability | dll1_lock at tt | 227.8 ns, 3.14 ps, 0.23 ps | 1000 ns, 15 ps, 15 ps |
| dll2_lock, dll2_phase_error, dll2_stability | dll2_lock at tt | 312.9 ns, 1.24 ps, 0.10 ps | 1000 ns, 15 ps, 15 ps |
| dll1_lock, dll2_lock | lock benches at ss, ff | not met: no lock found, final delay off one period by +62.5 and −28.6 ps (DLL-1), −6.2 and −32.6 ps (DLL-2) | 15 ps band |
| static phase error (pump search) | vernier at tt, ss, ff | DLL-1 −0.15, +37.85, −32.11 ps; DLL-2 −5.55, +33.37, −37.80 ps | 15 ps |
| function | whole at tt, ss, ff | 0 code errors at each (fitted LSB 35.06, 40.46 and 34.98 ps) | 0 |
| power | whole at tt | 0.962 mW | 1.0 mW |
| function_sweep | typical at tt | 0 of 12 hits off the fitted line (fitted LSB 37.58 ps) | 0 |
| bad_inputs | bad_inputs at tt | 0 of 5 hits with the wrong outcome | 0 |
| codes_to_fifteen, orphan_stop | logic_cases | 0, 0 | 0 |

The whole bench fits its LSB to three hits, so one code at the edge of a bin moves the fitted value by a few
ps. Tf = 400 ps gives code 12 at tt and ff in this run, and an earlier whole run at tt with a 20 ps cap fitted
37.65 ps.

## Blocks

| File | Block |
|---|---|
| circuits/delay_cell.sp | current-starved cell, two inverters with completion keepers |
| circuits/vc_bias.sp | pmos starving bias from vc |
| circuits/pfd.sp | phase-frequency detector |
| circuits/charge_pump.sp | charge pump, current set by a replica of the starving device |
| circuits/dll12.sp, circuits/dll11.sp | the two delay-locked loops |
| circuits/loop_cell.sp | ring cell, eight times the delay cell |
| circuits/edge_detector.sp | ring pulse regenerator, width τ2 |
| circuits/vernier_loop.sp | capture latch, launch, two ring cells, regenerator |
| circuits/arbiter.sp | edge-set request latches and grant |
| circuits/vernier_core.sp | both loops, the arbiter and bias decoupling |
| circuits/channel_load.sp | bias load of one further channel |
| circuits/garvi.sp | the analog part: both DLLs, one core, seven channel loads |
| rtl/johnson_counter.sv, rtl/conversion_ctrl.sv | counter, overflow and orphan flops, conversion control |

The logic runs in the benches through d_cosim and Verilator (`rtl/garvi_logic.sv` is the wrapper with one
input and one output vector). Codes 1 to 15 are valid. A sixteenth passage raises overflow and ends the
conversion, a conversion that sees no done within eight reference cycles of the synchronized started raises
timeout, and a fast ring launched without a slow one (a STOP whose START was lost) raises orphan. None of
these raises VALID, and each re-arms the channel. The dead time from START to arm is 26 to 45 ns for a valid
code and up to 60 ns after a timeout.

## Running

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Verilator, Python 3 and the
sign-off command `signoff`, which judges every row. Only a `SIGNOFF PASS` verdict is signed off.

```
make typical                      # whole circuit at typical: lock, then one phase step swept
make codedensity CORNER=ss_1v08_m20   # vernier core bench, code density, filtered bins and DNL
make test                         # measurement tests, signoff run on each configuration, pending list
```

`.ci/run` installs what is missing and runs `make test`.

## Documents

`doc/design_notes.md` keeps each design failure with its cause and fix, and the run time of each bench.
`doc/design_review.rst` keeps the review of the plan, with the run that covers each case.
