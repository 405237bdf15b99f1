* whole interpolator from power-up, three hits, power at a 5 MHz hit rate
.include frame.sp

.param vdd=1.2
.param trise=50p width=2n

* Arm first rises 51.3 ns plus five per lock cycle after power-up, so lock_cycles must follow the logic's
* LockCycles. Each hit comes 1 ns before a clk edge, and about a clk period past the dead time of the one
* before at tt. Tf lies at the bin centres of codes 2, 6 and 11, and the last hit is alone in the power window.
.param lock_cycles=100
.param armed={51.3n+lock_cycles*5n}
.param t1={armed+3.7n} tf1=61.5p
.param t2={t1+35n} tf2=213.0p
.param t3={t2+40n} tf3=402.4p
.csparam window_start={t3-5n}
.csparam stop_time={t3+195n}

vstart start_source 0 pwl(0 0
+ {t1} 0 {t1+trise} {vdd} {t1+width} {vdd} {t1+width+trise} 0
+ {t2} 0 {t2+trise} {vdd} {t2+width} {vdd} {t2+width+trise} 0
+ {t3} 0 {t3+trise} {vdd} {t3+width} {vdd} {t3+width+trise} 0)
rstart start_source start_in 100
xstartbuf start start_in vddb 0 sg13g2_buf_1

vstop stop_source 0 pwl(0 0
+ {t1+tf1} 0 {t1+tf1+trise} {vdd} {t1+tf1+width} {vdd} {t1+tf1+width+trise} 0
+ {t2+tf2} 0 {t2+tf2+trise} {vdd} {t2+tf2+width} {vdd} {t2+tf2+width+trise} 0
+ {t3+tf3} 0 {t3+tf3+trise} {vdd} {t3+tf3+width} {vdd} {t3+tf3+width+trise} 0)
rstop stop_source stop_in 100
xstopbuf stop stop_in vddb 0 sg13g2_buf_1

* KLU is the faster solver at this size; no .noise runs here
.options method=gear klu
.control
* ngspice cuts trtol to 1 for the logic's bridges, so its default of 7 is set back
set xtrtol=7
save v(vdd) i(vsupply) v(start) v(stop) v(rstn) v(arm)
+ v(xgarvi.xdll1.lin) v(ph12) v(xgarvi.xdll2.lin) v(xgarvi.q11)
+ v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan) v(o_busy0) v(o_busy1) v(o_busy2)
+ v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
+ v(vc1) v(vbp1) v(vc2) v(vbp2) v(started) v(done) v(fastclk)
tran 20p $&stop_time 0 40p
let supply_power = -v(vdd) * i(vsupply)
meas tran supply_w avg supply_power from=$&window_start to=$&stop_time
let power_mw = supply_w * 1000
print power_mw
wrdata hits.txt v(start) v(stop) v(rstn) v(arm)
wrdata dlls.txt v(xgarvi.xdll1.lin) v(ph12) v(xgarvi.xdll2.lin) v(xgarvi.q11)
wrdata logic.txt v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan) v(o_busy0) v(o_busy1) v(o_busy2)
+ v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
* for diagnosis only, read by no script
wrdata bias.txt v(vc1) v(vbp1) v(vc2) v(vbp2)
wrdata core.txt v(started) v(done) v(fastclk)
rusage tranpoints traniter trantime
.endc
.end
