* whole interpolator at typical: one phase step swept, and the inputs that must not give a code
.include frame.sp

.param vdd=1.2
.param trise=50p width=0.5n

* Arm first rises 51.3 ns plus five per lock cycle after power-up, so lock_cycles must follow the logic's
* LockCycles.
.param lock_cycles=100
.param armed={51.3n+lock_cycles*5n}

* a hit in the lock wait
.param tl=300n tfl=213.0p

* START 0.2 ns after arm first rises at the core, less the 0.1 ns of the START buffer
.param ta={armed+0.1n} tfa=300p

* The sweep: Tf 5 ps, then the nominal bin centres of codes 1 to 11. Each START comes 1 ns before a clk
* edge at the logic, and 3 to 5 ns after the previous hit has armed the channel again.
.param t1={armed+43.7n} tf1=5p
.param t2={t1+30n} tf2=23.6p
.param t3={t2+30n} tf3=61.5p
.param t4={t3+30n} tf4=99.4p
.param t5={t4+35n} tf5=137.3p
.param t6={t5+35n} tf6=175.2p
.param t7={t6+35n} tf7=213.0p
.param t8={t7+40n} tf8=250.9p
.param t9={t8+40n} tf9=288.8p
.param t10={t9+40n} tf10=326.7p
.param t11={t10+45n} tf11=364.5p
.param t12={t11+45n} tf12=402.4p

* a second START 1 ns into a conversion, Tf beyond the counter, and a START with no STOP followed 20 ns
* later by a whole hit
.param tb={t12+45n} tfb=213.0p again=1n
.param tover={tb+40n} tfover=650p
.param tn={tover+55n}
.param tlate={tn+20n} tflate=213.0p
.csparam stop_time={tn+65n}

vstart start_source 0 pwl(0 0
+ {tl} 0 {tl+trise} {vdd} {tl+width} {vdd} {tl+width+trise} 0
+ {ta} 0 {ta+trise} {vdd} {ta+width} {vdd} {ta+width+trise} 0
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
+ {tb+again} 0 {tb+again+trise} {vdd} {tb+again+width} {vdd} {tb+again+width+trise} 0
+ {tover} 0 {tover+trise} {vdd} {tover+width} {vdd} {tover+width+trise} 0
+ {tn} 0 {tn+trise} {vdd} {tn+width} {vdd} {tn+width+trise} 0
+ {tlate} 0 {tlate+trise} {vdd} {tlate+width} {vdd} {tlate+width+trise} 0)
rstart start_source start_in 100
xstartbuf start start_in vddb 0 sg13g2_buf_1

vstop stop_source 0 pwl(0 0
+ {tl+tfl} 0 {tl+tfl+trise} {vdd} {tl+tfl+width} {vdd} {tl+tfl+width+trise} 0
+ {ta+tfa} 0 {ta+tfa+trise} {vdd} {ta+tfa+width} {vdd} {ta+tfa+width+trise} 0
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
+ {tb+again+tfb} 0 {tb+again+tfb+trise} {vdd} {tb+again+tfb+width} {vdd} {tb+again+tfb+width+trise} 0
+ {tover+tfover} 0 {tover+tfover+trise} {vdd} {tover+tfover+width} {vdd} {tover+tfover+width+trise} 0
+ {tlate+tflate} 0 {tlate+tflate+trise} {vdd} {tlate+tflate+width} {vdd} {tlate+tflate+width+trise} 0)
rstop stop_source stop_in 100
xstopbuf stop stop_in vddb 0 sg13g2_buf_1

* KLU is the faster solver at this size; no .noise runs here
.options method=gear klu
.control
* ngspice cuts trtol to 1 for the logic's bridges, so its default of 7 is set back
set xtrtol=7
save v(start) v(stop) v(rstn) v(arm)
+ v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan) v(o_busy0) v(o_busy1) v(o_busy2)
+ v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
+ v(started) v(done) v(fastclk)
tran 20p $&stop_time 0 40p
wrdata hits.txt v(start) v(stop) v(rstn) v(arm)
wrdata logic.txt v(o_arm) v(o_valid) v(o_overflow) v(o_timeout) v(o_orphan) v(o_busy0) v(o_busy1) v(o_busy2)
+ v(o_code0) v(o_code1) v(o_code2) v(o_code3) v(o_code4) v(o_code5) v(o_code6) v(o_code7)
* for diagnosis only, read by no script
wrdata core.txt v(started) v(done) v(fastclk)
rusage tranpoints traniter trantime
.endc
.end
