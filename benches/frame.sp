.include ../circuits/delay_cell.sp
.include ../circuits/vc_bias.sp
.include ../circuits/pfd.sp
.include ../circuits/charge_pump.sp
.include ../circuits/dll12.sp
.include ../circuits/dll11.sp
.include ../circuits/channel_load.sp
.include ../circuits/loop_cell.sp
.include ../circuits/edge_detector.sp
.include ../circuits/vernier_loop.sp
.include ../circuits/arbiter.sp
.include ../circuits/vernier_core.sp
.include ../circuits/garvi.sp

* supplies: the interpolator's own, and one for the bench's drivers
vsupply vdd_source 0 pwl(0 0 20n {vdd})
rsupply vdd_source vdd 0.2
vbench vddb 0 pwl(0 0 20n {vdd})

* reference clock, reset, hits, each through a kit buffer
vclk clk_source 0 pulse(0 {vdd} 1n {trise} {trise} {2.5n-trise} 5n)
rclk clk_source clk_in 100
xclkbuf clk clk_in vddb 0 sg13g2_buf_2

* Reset is released half a clk period before the edge at 41 ns that samples it. The lines' preset gates
* load rstn (1.7 ns through a buf_1 at tt), and a release that misses that edge delays arm by a period.
vrstn rstn_source 0 pwl(0 0 38.5n 0 {38.5n+trise} {vdd})
rrstn rstn_source rstn_in 100
xrstnbuf rstn rstn_in vddb 0 sg13g2_buf_4

* interpolator
xgarvi clk rstn start stop arm clear fastclk started done vc1 vbp1 vc2 vbp2
+ ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 vdd 0 garvi

* core outputs into the logic, each through the next stage's buffer
xstartedbuf started_l started vdd 0 sg13g2_buf_1
xdonebuf done_l done vdd 0 sg13g2_buf_1
xfastclkbuf fastclk_l fastclk vdd 0 sg13g2_buf_1

* conversion control
.model logic_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=50p t_fall=50p)
.model garvi_logic d_cosim(simulation="$ROOT/build/logic/garvi_logic.so" delay=100p)
alogicin [clk rstn start started_l done_l fastclk_l] [d_clk d_rstn d_start d_started d_done d_fastclk] logic_in
alogic [d_clk d_rstn d_start d_started d_done d_fastclk] [d_arm d_clear d_valid d_overflow d_timeout d_orphan
+ d_busy2 d_busy1 d_busy0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] garvi_logic
alogicout [d_arm d_clear d_valid d_overflow d_timeout d_orphan d_busy2 d_busy1 d_busy0
+ d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [o_arm o_clear o_valid o_overflow o_timeout o_orphan o_busy2 o_busy1 o_busy0
+ o_code7 o_code6 o_code5 o_code4 o_code3 o_code2 o_code1 o_code0] logic_out

* arm and clear reach the core through kit buffers on the interpolator's supply
xarmbuf arm o_arm vdd 0 sg13g2_buf_2
xclearbuf clear o_clear vdd 0 sg13g2_buf_2
