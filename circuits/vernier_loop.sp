* one vernier loop: capture latch, merge gate, two replica cells, pulse regenerator
.subckt vernier_loop hit arm run clear started out vca vbpa vcb vbpb vcw vbpw vdd vss

* capture, first hit edge while armed
* the set ends once started is high, so later hits are ignored until clear
xnwindow hitlate hit vss vss sg13_lv_nmos w=0.4u l=1u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ slow fall, 200 to 270 ps window
xpwindow hitlate hit vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fast recovery
xcwindow hitlate vss cap_cmim w=2.5u l=2.5u
xready readyn hitlate arm startedb vdd vss sg13g2_nand3_1
xreadyp ready readyn vdd vss sg13g2_inv_1
xset setn hit ready vdd vss sg13g2_nand2_2
xclr clearn clear vdd vss sg13g2_inv_1
xst started setn startedb vdd vss sg13g2_nand2_1
xsb startedb started clearn vdd vss sg13g2_nand2_1

* launch pulse on the rising edge of started, long enough to cross both cells from rest
xnlaunch startedlate started vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ launch pulse near the ring pulse width, so that the cells have low time before the first ring edge
xplaunch startedlate started vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclaunch startedlate vss cap_cmim w=3.6u l=3.6u
xlaunch launchn started startedlate vdd vss sg13g2_nand2_1

* ring
xbn bn b vdd vss sg13g2_inv_2
xm m bn vdd vss sg13g2_inv_1
xed m run edge vcw vbpw vdd vss edge_detector

* ring delay, so that the cells rest between passages: at a 1.2 ns period the cells kept charge from one
* passage to the next and the period fell by 35 ps a passage until the pulse died
* the launch enters behind it, so that the first pulse, which finds the cells at rest, can be wider than the ring pulse
xnd1 d1 edge vss vss sg13_lv_nmos w=1u l=0.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 170 ps a stage at tt, for a loop period of 1.53 ns
xpd1 d1 edge vdd vdd sg13_lv_pmos w=2u l=0.8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnd2 d2 d1 vss vss sg13_lv_nmos w=1u l=0.8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2 d2 d1 vdd vdd sg13_lv_pmos w=2u l=0.8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* merge launch and ring in front of cell a
xd3 d3 d2 vdd vss sg13g2_inv_1
xmerge merged d3 launchn vdd vss sg13g2_nand2_1
xdrive pulse merged vdd vss sg13g2_buf_8

xa pulse ab vca vbpa vdd vss loop_cell
xb ab b vcb vbpb vdd vss loop_cell

* output, blocked once run falls
xrn runn run vdd vss sg13g2_inv_1
xout out bn runn vdd vss sg13g2_nor2_2

xcw1 launchn vss cparasitic c=0.5f
xcw2 m vss cparasitic c=1f
xcw8 merged vss cparasitic c=1f
xcw3 pulse vss cparasitic c=3f
xcw4 ab vss cparasitic c=3f
xcw5 b vss cparasitic c=2f
xcw6 edge vss cparasitic c=2f
xcw7 bn vss cparasitic c=1f
.ends vernier_loop
