* whole interpolator at typical: the inputs that must not give a code
.include frame.sp

.param vdd=1.2
.param trise=50p width=0.5n
.param tl=300n tfl=200p
.param t1=705n tf1=200p
.param tb=750n tfb=200p tagain=1n
.param tover=795n tfover=650p
* an overflow conversion runs sixteen passages, so the next hit comes 60 ns later
.param tn=855n

* hits: one in the lock wait, one that converts, a second START 1 ns after a first,
* Tf beyond the counter, and a START with no STOP
vstart start_source 0 pwl(0 0
+ {tl} 0 {tl+trise} {vdd} {tl+width} {vdd} {tl+width+trise} 0
+ {t1} 0 {t1+trise} {vdd} {t1+width} {vdd} {t1+width+trise} 0
+ {tb} 0 {tb+trise} {vdd} {tb+width} {vdd} {tb+width+trise} 0
+ {tb+tagain} 0 {tb+tagain+trise} {vdd} {tb+tagain+width} {vdd} {tb+tagain+width+trise} 0
+ {tover} 0 {tover+trise} {vdd} {tover+width} {vdd} {tover+width+trise} 0
+ {tn} 0 {tn+trise} {vdd} {tn+width} {vdd} {tn+width+trise} 0)
rstart start_source start_in 100
xstartbuf start start_in vddb 0 sg13g2_buf_1

vstop stop_source 0 pwl(0 0
+ {tl+tfl} 0 {tl+tfl+trise} {vdd} {tl+tfl+width} {vdd} {tl+tfl+width+trise} 0
+ {t1+tf1} 0 {t1+tf1+trise} {vdd} {t1+tf1+width} {vdd} {t1+tf1+width+trise} 0
+ {tb+tfb} 0 {tb+tfb+trise} {vdd} {tb+tfb+width} {vdd} {tb+tfb+width+trise} 0
+ {tb+tagain+tfb} 0 {tb+tagain+tfb+trise} {vdd} {tb+tagain+tfb+width} {vdd} {tb+tagain+tfb+width+trise} 0
+ {tover+tfover} 0 {tover+tfover+trise} {vdd} {tover+tfover+width} {vdd} {tover+tfover+width+trise} 0)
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
tran 20p 935n 0 40p
wrdata hits.txt v(start) v(stop)
wrdata logic.txt v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan) v(o_busy0) v(o_busy1) v(o_busy2)
+ v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
.endc
.end
