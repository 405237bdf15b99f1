* conversion control and Johnson counter alone, in d_cosim, against a digital stand-in for the core
* Codes 13 to 15 must stay valid and only a sixteenth cycle raises overflow. A STOP whose START was lost
* launches the fast loop alone, and the orphan must be discarded and the channel re-armed. Two STARTs 1 ns
* and 15 ns into a conversion must both count as busy. A START with no STOP must time out with no VALID
* when a whole hit follows it 12 or 33 ns later, because that hit's STOP launches the fast loop against the
* stale slow pulse.
* The stand-in: a hit sets started 0.3 ns after its START and opens the fast-clock window; fast-clock edges
* come every 1.1 ns from 0.5 ns after the hit; done rises 0.3 ns after the Nth edge and closes the window;
* clear resets started, done and the window, as the core's latches do. A START while busy reaches the logic
* alone.

.param vdd=1.2 per=1.1n
* hit times are whole periods of the fast-clock train, and n is the count each hit is held for
.param th1={637*per} n1=13
.param th6={728*per} n6=6
.param th2={880*per} n2=15
.param th3={1100*per} n3=16
.param th4={1300*per}
.param th5={1500*per} n5=14
* late is the STOP's delay after the START with no STOP, in periods
.param th7={1700*per} late7=11 n7=7
.param th8={1800*per} late8=30 n8=2

vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vrstn rstn_source 0 pwl(0 0 40n 0 40.05n {vdd})
vtrain train_source 0 pulse(0 {vdd} 0.5n 20p 20p 0.5n {per})

* START of each hit but the orphan, 0.5 ns wide
vstart start_source 0 pwl(0 0
+ {th1} 0 {th1+20p} {vdd} {th1+0.5n} {vdd} {th1+0.52n} 0
+ {th6} 0 {th6+20p} {vdd} {th6+0.5n} {vdd} {th6+0.52n} 0
+ {th6+1n} 0 {th6+1.02n} {vdd} {th6+1.5n} {vdd} {th6+1.52n} 0
+ {th6+15n} 0 {th6+15.02n} {vdd} {th6+15.5n} {vdd} {th6+15.52n} 0
+ {th2} 0 {th2+20p} {vdd} {th2+0.5n} {vdd} {th2+0.52n} 0
+ {th3} 0 {th3+20p} {vdd} {th3+0.5n} {vdd} {th3+0.52n} 0
+ {th5} 0 {th5+20p} {vdd} {th5+0.5n} {vdd} {th5+0.52n} 0
+ {th7} 0 {th7+20p} {vdd} {th7+0.5n} {vdd} {th7+0.52n} 0
+ {th7+late7*per} 0 {th7+late7*per+20p} {vdd} {th7+late7*per+0.5n} {vdd} {th7+late7*per+0.52n} 0
+ {th8} 0 {th8+20p} {vdd} {th8+0.5n} {vdd} {th8+0.52n} 0
+ {th8+late8*per} 0 {th8+late8*per+20p} {vdd} {th8+late8*per+0.5n} {vdd} {th8+late8*per+0.52n} 0)

* slow capture: sets started
vslowset slowset_source 0 pwl(0 0
+ {th1+0.3n} 0 {th1+0.32n} {vdd} {th1+0.5n} {vdd} {th1+0.52n} 0
+ {th6+0.3n} 0 {th6+0.32n} {vdd} {th6+0.5n} {vdd} {th6+0.52n} 0
+ {th2+0.3n} 0 {th2+0.32n} {vdd} {th2+0.5n} {vdd} {th2+0.52n} 0
+ {th3+0.3n} 0 {th3+0.32n} {vdd} {th3+0.5n} {vdd} {th3+0.52n} 0
+ {th5+0.3n} 0 {th5+0.32n} {vdd} {th5+0.5n} {vdd} {th5+0.52n} 0
+ {th7+0.3n} 0 {th7+0.32n} {vdd} {th7+0.5n} {vdd} {th7+0.52n} 0
+ {th8+0.3n} 0 {th8+0.32n} {vdd} {th8+0.5n} {vdd} {th8+0.52n} 0)

* fast capture: opens the fast-clock window, the orphan's too
vfastset fastset_source 0 pwl(0 0
+ {th1+0.3n} 0 {th1+0.32n} {vdd} {th1+0.5n} {vdd} {th1+0.52n} 0
+ {th6+0.3n} 0 {th6+0.32n} {vdd} {th6+0.5n} {vdd} {th6+0.52n} 0
+ {th2+0.3n} 0 {th2+0.32n} {vdd} {th2+0.5n} {vdd} {th2+0.52n} 0
+ {th3+0.3n} 0 {th3+0.32n} {vdd} {th3+0.5n} {vdd} {th3+0.52n} 0
+ {th4+0.3n} 0 {th4+0.32n} {vdd} {th4+0.5n} {vdd} {th4+0.52n} 0
+ {th5+0.3n} 0 {th5+0.32n} {vdd} {th5+0.5n} {vdd} {th5+0.52n} 0
+ {th7+late7*per+0.3n} 0 {th7+late7*per+0.32n} {vdd} {th7+late7*per+0.5n} {vdd} {th7+late7*per+0.52n} 0
+ {th8+late8*per+0.3n} 0 {th8+late8*per+0.32n} {vdd} {th8+late8*per+0.5n} {vdd} {th8+late8*per+0.52n} 0)

* arbiter decision 0.3 ns after the Nth fast-clock edge
vdoneset doneset_source 0 pwl(0 0
+ {th1+(n1-1)*per+0.8n} 0 {th1+(n1-1)*per+0.82n} {vdd} {th1+(n1-1)*per+1n} {vdd} {th1+(n1-1)*per+1.02n} 0
+ {th6+(n6-1)*per+0.8n} 0 {th6+(n6-1)*per+0.82n} {vdd} {th6+(n6-1)*per+1n} {vdd} {th6+(n6-1)*per+1.02n} 0
+ {th2+(n2-1)*per+0.8n} 0 {th2+(n2-1)*per+0.82n} {vdd} {th2+(n2-1)*per+1n} {vdd} {th2+(n2-1)*per+1.02n} 0
+ {th3+(n3-1)*per+0.8n} 0 {th3+(n3-1)*per+0.82n} {vdd} {th3+(n3-1)*per+1n} {vdd} {th3+(n3-1)*per+1.02n} 0
+ {th5+(n5-1)*per+0.8n} 0 {th5+(n5-1)*per+0.82n} {vdd} {th5+(n5-1)*per+1n} {vdd} {th5+(n5-1)*per+1.02n} 0
+ {th7+(late7+n7-1)*per+0.8n} 0 {th7+(late7+n7-1)*per+0.82n} {vdd} {th7+(late7+n7-1)*per+1n} {vdd}
+ {th7+(late7+n7-1)*per+1.02n} 0
+ {th8+(late8+n8-1)*per+0.8n} 0 {th8+(late8+n8-1)*per+0.82n} {vdd} {th8+(late8+n8-1)*per+1n} {vdd}
+ {th8+(late8+n8-1)*per+1.02n} 0)

.model to_logic adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=50p t_fall=50p)
.model gate d_nor(rise_delay=20p fall_delay=20p input_load=1e-15)
.model both d_and(rise_delay=20p fall_delay=20p input_load=1e-15)
.model either d_or(rise_delay=20p fall_delay=20p input_load=1e-15)
.model garvi_logic d_cosim(simulation="$ROOT/build/logic/garvi_logic.so" delay=100p)

ain [clk_source rstn_source start_source train_source slowset_source fastset_source doneset_source]
+ [d_clk d_rstn d_start d_train d_slowset d_fastset d_doneset] to_logic

* started, done and the window as set-reset latches of nor gates, reset by clear or, for the window, by done
astarted [d_clear d_startedb] d_started gate
astartedb [d_slowset d_started] d_startedb gate
adone [d_clear d_doneb] d_done gate
adoneb [d_doneset d_done] d_doneb gate
aclose [d_clear d_done] d_close either
awin [d_close d_winb] d_win gate
awinb [d_fastset d_win] d_winb gate
afast [d_train d_win] d_fastclk both

alogic [d_clk d_rstn d_start d_started d_done d_fastclk] [d_arm d_clear d_valid d_overflow d_timeout d_orphan
+ d_busy2 d_busy1 d_busy0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] garvi_logic
aout [d_arm d_valid d_overflow d_timeout d_orphan d_busy2 d_busy1 d_busy0
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [o_arm o_valid o_overflow o_timeout o_orphan o_busy2 o_busy1 o_busy0
+ o_code7 o_code6 o_code5 o_code4 o_code3 o_code2 o_code1 o_code0] from_logic

.control
tran 20p 2080n 0 100p
wrdata logic.txt v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan) v(o_busy0) v(o_busy1) v(o_busy2)
+ v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
.endc
.end
