DLL-1 lock from power-up with eight channels' bias load
.include ../circuits/channel_load.sp
.include ../circuits/dll12.sp

* supply ramp through a source resistance, reset released once it is up
vsup sup 0 pwl(0 0 20n {vdd})
rsup sup vdd 0.5
vclkin clkin 0 pulse(0 {vdd} 2n 50p 50p 2.45n 5n)
vrstin rstin 0 pwl(0 0 40n 0 40.1n {vdd})
xbclk clk clkin vdd 0 sg13g2_buf_1
xbrst rstn rstin vdd 0 sg13g2_buf_1

xdll clk rstn vc vbp ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 vdd 0 dll12

* eight channels on the dll-1 bias, the dll-2 pair tied off
xch1 vc vbp 0 vdd vdd 0 channel_load
xch2 vc vbp 0 vdd vdd 0 channel_load
xch3 vc vbp 0 vdd vdd 0 channel_load
xch4 vc vbp 0 vdd vdd 0 channel_load
xch5 vc vbp 0 vdd vdd 0 channel_load
xch6 vc vbp 0 vdd vdd 0 channel_load
xch7 vc vbp 0 vdd vdd 0 channel_load
xch8 vc vbp 0 vdd vdd 0 channel_load

.save v(xdll.lin) v(ph12) v(vc) v(vbp) v(vdd) i(vsup)
* KLU is the faster solver for this size; no .noise runs here
.options klu
.control
* ss_1v08_85 reaches the lock band only after 510 to 600 ns, and 20 settled cycles must follow
tran 10p 800n 0 10p
wrdata dll_lock.txt v(xdll.lin) v(ph12) v(vc) v(vbp) v(vdd) i(vsup)
.endc
.end
