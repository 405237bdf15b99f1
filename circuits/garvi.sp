* garvi interpolator, analog part
.subckt garvi clk rstn start stop arm clear fastclk started done vc1 vbp1 vc2 vbp2
+ ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 vdd vss

* reference clock to both lines
xclkbuf clk_line clk vdd vss sg13g2_buf_4 $ drives the input cell of each line and their wires
xcwclk clk_line vss cparasitic c=8f

xdll1 clk_line rstn vc1 vbp1 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 vdd vss dll12
xdll2 clk_line rstn vc2 vbp2 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vss dll11

xcore start stop arm clear vc1 vbp1 vc2 vbp2 fastclk started done vdd vss vernier_core

* the seven other channels on the shared biases
xload1 vc1 vbp1 vc2 vbp2 vdd vss channel_load
xload2 vc1 vbp1 vc2 vbp2 vdd vss channel_load
xload3 vc1 vbp1 vc2 vbp2 vdd vss channel_load
xload4 vc1 vbp1 vc2 vbp2 vdd vss channel_load
xload5 vc1 vbp1 vc2 vbp2 vdd vss channel_load
xload6 vc1 vbp1 vc2 vbp2 vdd vss channel_load
xload7 vc1 vbp1 vc2 vbp2 vdd vss channel_load

* bias lines along the eight channels
xcwvc1 vc1 vss cparasitic c=60f
xcwvbp1 vbp1 vss cparasitic c=60f
xcwvc2 vc2 vss cparasitic c=60f
xcwvbp2 vbp2 vss cparasitic c=60f
.ends garvi
