* whole interpolator at typical: one phase step swept, then the bad inputs
.include frame.sp

.param vdd=1.2
.param trise=50p width=0.5n
.param tl=300n tfl=200p
.param t1=720n tf1=5p
.param t2=765n tf2=40p
.param t3=810n tf3=75p
.param t4=855n tf4=110p
.param t5=900n tf5=150p
.param t6=945n tf6=200p
.param t7=990n tf7=240p
.param t8=1035n tf8=280p
.param t9=1080n tf9=320p
.param t10=1125n tf10=360p
.param t11=1170n tf11=390p
.param t12=1215n tf12=410p
.param tb=1260n tfb=200p tagain=1n
.param tn=1305n
.param tover=1375n tfover=650p
.param te=1435n tfe=100p

* hits: lock wait, twelve across the step, a second hit 1 ns after a first,
* START with no STOP, Tf beyond the counter, and one more to show re-arm
vstart start_source 0 pwl(0 0
+ {tl} 0 {tl+trise} {vdd} {tl+width} {vdd} {tl+width+trise} 0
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
+ {t12} 0 {t12+trise} {vdd} {t12+width} {vdd} {t12+width+trise} 0
+ {tb} 0 {tb+trise} {vdd} {tb+width} {vdd} {tb+width+trise} 0
+ {tb+tagain} 0 {tb+tagain+trise} {vdd} {tb+tagain+width} {vdd} {tb+tagain+width+trise} 0
+ {tn} 0 {tn+trise} {vdd} {tn+width} {vdd} {tn+width+trise} 0
+ {tover} 0 {tover+trise} {vdd} {tover+width} {vdd} {tover+width+trise} 0
+ {te} 0 {te+trise} {vdd} {te+width} {vdd} {te+width+trise} 0)
rstart start_source start_in 100
xstartbuf start start_in vddb 0 sg13g2_buf_1

vstop stop_source 0 pwl(0 0
+ {tl+tfl} 0 {tl+tfl+trise} {vdd} {tl+tfl+width} {vdd} {tl+tfl+width+trise} 0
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
+ {t12+tf12} 0 {t12+tf12+trise} {vdd} {t12+tf12+width} {vdd} {t12+tf12+width+trise} 0
+ {tb+tfb} 0 {tb+tfb+trise} {vdd} {tb+tfb+width} {vdd} {tb+tfb+width+trise} 0
+ {tb+tagain+tfb} 0 {tb+tagain+tfb+trise} {vdd} {tb+tagain+tfb+width} {vdd} {tb+tagain+tfb+width+trise} 0
+ {tover+tfover} 0 {tover+tfover+trise} {vdd} {tover+tfover+width} {vdd} {tover+tfover+width+trise} 0
+ {te+tfe} 0 {te+tfe+trise} {vdd} {te+tfe+width} {vdd} {te+tfe+width+trise} 0)
rstop stop_source stop_in 100
xstopbuf stop stop_in vddb 0 sg13g2_buf_1

.options method=gear reltol=1e-4
.control
save v(start) v(stop) v(arm) v(valid) v(overflow) v(timeout) v(orphan)
+ v(busy0) v(busy1) v(busy2) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
tran 20p 1475n 0 20p
wrdata hits.txt v(start) v(stop)
wrdata logic.txt v(arm) v(valid) v(overflow) v(timeout) v(orphan) v(busy0) v(busy1) v(busy2)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
.endc
.end
