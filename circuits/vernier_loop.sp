* one vernier loop: capture, launch, three replica cells, pulse regenerator
.subckt vernier_loop hit arm close run clear started out vcx vbpx vcr vbpr vdd vss

* capture
* ready is held by a cross-coupled nand pair while hit or its delayed copy is high, and started is set by the
* copy, five buffers (290 ps at tt) after the pair closed, so that a hit meeting arm as it rises finds ready
* settled either way. with the kit latch used before (206 ps from d to q) and the hit itself on the set gate,
* a hit in that window set started up to 157 ps late at tt and 283 ps at ss.
xclr clearn clear vdd vss sg13g2_inv_1
xreadyd readydn close arm startedb vdd vss sg13g2_nand3b_1
xreadydp readyd readydn vdd vss sg13g2_inv_1
xhd1 hitd1 hit vdd vss sg13g2_buf_1
xhd2 hitd2 hitd1 vdd vss sg13g2_buf_1
xhd3 hitd3 hitd2 vdd vss sg13g2_buf_1
xhd4 hitd4 hitd3 vdd vss sg13g2_buf_1
xhd5 hitd hitd4 vdd vss sg13g2_buf_1
xopen open hit hitd vdd vss sg13g2_nor2_1
xreadys readysn readyd open clearn vdd vss sg13g2_nand3_1
xreadyr readyrn readydn open vdd vss sg13g2_nand2_1
xready ready readysn readyb vdd vss sg13g2_nand2_1
xreadyb readyb readyrn ready clearn vdd vss sg13g2_nand3_1
xset setn hitd ready vdd vss sg13g2_nand2_2
xst started setn startedb vdd vss sg13g2_nand2_1
xsb startedb started clearn vdd vss sg13g2_nand2_1

* launch: a short pulse on the rising edge of started sets the regenerator, whose dll-2 cell sets the width
xlw1 lw1 started vdd vss sg13g2_inv_1
xlw2 lw2 lw1 vdd vss sg13g2_inv_1
xlw3 lw3 lw2 vdd vss sg13g2_inv_1
xlw4 lw4 lw3 vdd vss sg13g2_inv_1
xlw5 lw5 lw4 vdd vss sg13g2_inv_1
xlw6 lw6 lw5 vdd vss sg13g2_inv_1
xlw7 lw7 lw6 vdd vss sg13g2_inv_1
xlaunch launch started lw7 vdd vss sg13g2_and2_1

* ring
* the cell that makes the two loops differ (x) sits second, so that it is driven by a loop cell as in its line;
* in the first place, driven by the regenerator's sharp edge, it gave 41.3 ps a passage at tt for 37.9 ps
xa pulse a vcr vbpr vdd vss loop_cell
xb a b vcx vbpx vdd vss loop_cell
xc b c vcr vbpr vdd vss loop_cell
xed c launch run pulse vcr vbpr vdd vss edge_detector

* tap loads on a and b, eight times the sg13g2_inv_1 and the 2 fF that load a line cell in the line; c is the
* same in both loops and carries only the regenerator, which keeps the loop period short
xtapan tapa a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=8 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ eight inv_1 nmos, as copies like the loop cell
xtapap tapa a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=8 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ eight inv_1 pmos
xtapbn tapb b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=8 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u $ as xtapan
xtapbp tapb b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=8 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u $ as xtapap
xcwa a vss cparasitic c=16f
xcwb b vss cparasitic c=16f
xcwc c vss cparasitic c=3f

* output to the arbiter, blocked once run falls
xoutn outn c run vdd vss sg13g2_nand2_1
xout out outn vdd vss sg13g2_inv_2

xcw1 pulse vss cparasitic c=3f
xcw2 launch vss cparasitic c=0.5f
xcw3 started vss cparasitic c=1f
.ends vernier_loop
