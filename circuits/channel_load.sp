* bias load of one vernier channel, starving devices only (design review R5: the other channels' load)
* each device stands for several eight-finger loop_cell starving devices, drawn as fingers so that the gate area
* and the junctions add up
.subckt channel_load vc1 vbp1 vc2 vbp2 vdd vss

* one loop_cell on the dll-1 bias: fast cell a
xmn1 vss vc1 vss vss sg13_lv_nmos w=32u l=0.5u ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u $ two 16u/0.5u starving nmos
xmp1 vdd vbp1 vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=21.76p ad=21.76p ps=138.88u pd=138.88u $ two 32u/0.5u starving pmos

* three loop_cells on the dll-2 bias (both slow cells, fast cell b) and the two edge detectors' delay_cells
xmn2 vss vc2 vss vss sg13_lv_nmos w=104u l=0.5u ng=52 as=35.36p ad=35.36p ps=243.36u pd=243.36u $ six 16u/0.5u and four 2u/0.5u starving nmos
xmp2 vdd vbp2 vdd vdd sg13_lv_pmos w=208u l=0.5u ng=52 as=70.72p ad=70.72p ps=451.36u pd=451.36u $ six 32u/0.5u and four 4u/0.5u starving pmos
.ends channel_load
