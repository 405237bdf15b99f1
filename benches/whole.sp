* whole interpolator from power-up, three hits, power at a 5 MHz hit rate
.include frame.sp

.param vdd=1.2
.param trise=50p width=2n
.param t1=720n tf1=40p
.param t2=920n tf2=200p
.param t3=965n tf3=400p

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

.options method=gear reltol=1e-4
.control
save v(vdd) i(vsupply) v(start) v(stop) v(arm) v(valid) v(overflow) v(timeout) v(orphan)
+ v(busy0) v(busy1) v(busy2) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 20p 1005n 0 20p
let supply_power = -v(vdd) * i(vsupply)
meas tran supply_w avg supply_power from=715n to=915n
let power_mw = supply_w * 1000
print power_mw
wrdata hits.txt v(start) v(stop)
wrdata logic.txt v(arm) v(valid) v(overflow) v(timeout) v(orphan) v(busy0) v(busy1) v(busy2)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
