* whole interpolator from power-up, three hits, power at a 5 MHz hit rate
.include frame.sp

.param vdd=1.2
.param trise=50p width=2n
.param t1=705n tf1=40p
.param t2=905n tf2=200p
.param t3=950n tf3=400p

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
* the cap is 40 ps because the codes come from the circuit's own arbiter, and on its edges the step is set
* by the truncation-error control rather than by the cap
save v(vdd) i(vsupply) v(start) v(stop) v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan)
+ v(o_busy0) v(o_busy1) v(o_busy2) v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
tran 20p 990n 0 40p
let supply_power = -v(vdd) * i(vsupply)
meas tran supply_w avg supply_power from=700n to=900n
let power_mw = supply_w * 1000
print power_mw
wrdata hits.txt v(start) v(stop)
wrdata logic.txt v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan) v(o_busy0) v(o_busy1) v(o_busy2)
+ v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
.endc
.end
