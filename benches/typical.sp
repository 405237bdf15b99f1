* whole interpolator at typical: one phase step swept
.include frame.sp

.param vdd=1.2
.param trise=50p width=0.5n
.param t1=705n tf1=5p
.param t2=750n tf2=40p
.param t3=795n tf3=75p
.param t4=840n tf4=110p
.param t5=885n tf5=150p
.param t6=930n tf6=200p
.param t7=975n tf7=240p
.param t8=1020n tf8=280p
.param t9=1065n tf9=320p
.param t10=1110n tf10=360p
.param t11=1155n tf11=390p
.param t12=1200n tf12=410p

* hits: twelve across the step once the lock wait is over
vstart start_source 0 pwl(0 0
+ {t1} 0 {t1+trise} {vdd} {t1+width} {vdd} {t1+width+trise} 0
+ {t2} 0 {t2+trise} {vdd} {t2+width} {vdd} {t2+width+trise} 0
+ {t3} 0 {t3+trise} {vdd} {t3+width} {vdd} {t3+width+trise} 0
+ {t4} 0 {t4+trise} {vdd} {t4+width} {vdd} {t4+width+trise} 0
+ {t5} 0 {t5+trise} {vdd} {t5+width} {vdd} {t5+width+trise} 0
+ {t6} 0 {t6+trise} {vdd} {t6+width} {vdd} {t6+width+trise} 0
+ {t7} 0 {t7+trise} {vdd} {t7+width} {vdd} {t7+width+trise} 0
+ {t8} 0 {t8+trise} {vdd} {t8+width} {vdd} {t8+width+trise} 0
+ {t9} 0 {t9+trise} {vdd} {t9+width} {vdd} {t9+width+trise} 0
+ {t10} 0 {t10+trise} {vdd} {t10+width} {vdd} {t10+width+trise} 0
+ {t11} 0 {t11+trise} {vdd} {t11+width} {vdd} {t11+width+trise} 0
+ {t12} 0 {t12+trise} {vdd} {t12+width} {vdd} {t12+width+trise} 0)
rstart start_source start_in 100
xstartbuf start start_in vddb 0 sg13g2_buf_1

vstop stop_source 0 pwl(0 0
+ {t1+tf1} 0 {t1+tf1+trise} {vdd} {t1+tf1+width} {vdd} {t1+tf1+width+trise} 0
+ {t2+tf2} 0 {t2+tf2+trise} {vdd} {t2+tf2+width} {vdd} {t2+tf2+width+trise} 0
+ {t3+tf3} 0 {t3+tf3+trise} {vdd} {t3+tf3+width} {vdd} {t3+tf3+width+trise} 0
+ {t4+tf4} 0 {t4+tf4+trise} {vdd} {t4+tf4+width} {vdd} {t4+tf4+width+trise} 0
+ {t5+tf5} 0 {t5+tf5+trise} {vdd} {t5+tf5+width} {vdd} {t5+tf5+width+trise} 0
+ {t6+tf6} 0 {t6+tf6+trise} {vdd} {t6+tf6+width} {vdd} {t6+tf6+width+trise} 0
+ {t7+tf7} 0 {t7+tf7+trise} {vdd} {t7+tf7+width} {vdd} {t7+tf7+width+trise} 0
+ {t8+tf8} 0 {t8+tf8+trise} {vdd} {t8+tf8+width} {vdd} {t8+tf8+width+trise} 0
+ {t9+tf9} 0 {t9+tf9+trise} {vdd} {t9+tf9+width} {vdd} {t9+tf9+width+trise} 0
+ {t10+tf10} 0 {t10+tf10+trise} {vdd} {t10+tf10+width} {vdd} {t10+tf10+width+trise} 0
+ {t11+tf11} 0 {t11+tf11+trise} {vdd} {t11+tf11+width} {vdd} {t11+tf11+width+trise} 0
+ {t12+tf12} 0 {t12+tf12+trise} {vdd} {t12+tf12+width} {vdd} {t12+tf12+width+trise} 0)
rstop stop_source stop_in 100
xstopbuf stop stop_in vddb 0 sg13g2_buf_1

* KLU is the faster solver at this size; no .noise runs here
.options method=gear klu
.control
* ngspice cuts trtol to 1 for the logic's bridges, so its default of 7 is set back
set xtrtol=7
* the cap is 40 ps because the codes come from the circuit's own arbiter, and on its edges the step is set
* by the truncation-error control rather than by the cap
save v(start) v(stop) v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan)
+ v(o_busy0) v(o_busy1) v(o_busy2) v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
tran 20p 1260n 0 40p
wrdata hits.txt v(start) v(stop)
wrdata logic.txt v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan) v(o_busy0) v(o_busy1) v(o_busy2)
+ v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
.endc
.end
