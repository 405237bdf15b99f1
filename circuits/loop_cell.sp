* vernier loop replica of delay_cell, every device eight times as wide
* eight times was chosen for half the core power of the 17 um2 nmos that design review R4 asks for; the
* 20-sample lsb_sigma run gave a sigma/mean of 0.24, so the rings do not yet match well enough
* starving devices and floors are eight fingers of the delay_cell devices, so their current is eight times
* at any bias and corner; switches and keepers stay single devices, because fingers lower the drain
* capacitance per width in this model and the node load must scale with the current
.subckt loop_cell in out vc vbp vdd vss

* first inverter
xmps1 p1 vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=10.880p ad=10.880p ps=69.44u pd=69.44u $ eight times xmps1 of delay_cell
xmpf1 p1 vss vdd vdd sg13_lv_pmos w=1.2u l=4u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u $ eight times xmpf1 of delay_cell
xmp1 mid in p1 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.440p ad=5.440p ps=32.68u pd=32.68u $ eight times xmp1 of delay_cell
xmn1 mid in n1 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.720p ad=2.720p ps=16.68u pd=16.68u $ eight times xmn1 of delay_cell
xmns1 n1 vc vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=5.440p ad=5.440p ps=37.44u pd=37.44u $ eight times xmns1 of delay_cell
xmnf1 n1 vdd vss vss sg13_lv_nmos w=1.2u l=4u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u $ eight times xmnf1 of delay_cell
xms1p y1 mid vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ eight times xms1p of delay_cell
xms1n y1 mid vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ eight times xms1n of delay_cell
xmk1p1 k1p in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.720p ad=2.720p ps=16.68u pd=16.68u $ eight times xmk1p1 of delay_cell
xmk1p2 mid y1 k1p vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.720p ad=2.720p ps=16.68u pd=16.68u $ eight times xmk1p2 of delay_cell
xmk1n1 k1n in vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u $ eight times xmk1n1 of delay_cell
xmk1n2 mid y1 k1n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u $ eight times xmk1n2 of delay_cell

* second inverter
xmps2 p2 vbp vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=10.880p ad=10.880p ps=69.44u pd=69.44u $ eight times xmps2 of delay_cell
xmpf2 p2 vss vdd vdd sg13_lv_pmos w=1.2u l=4u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u $ eight times xmpf2 of delay_cell
xmp2 out mid p2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.440p ad=5.440p ps=32.68u pd=32.68u $ eight times xmp2 of delay_cell
xmn2 out mid n2 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.720p ad=2.720p ps=16.68u pd=16.68u $ eight times xmn2 of delay_cell
xmns2 n2 vc vss vss sg13_lv_nmos w=16u l=0.5u ng=8 as=5.440p ad=5.440p ps=37.44u pd=37.44u $ eight times xmns2 of delay_cell
xmnf2 n2 vdd vss vss sg13_lv_nmos w=1.2u l=4u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u $ eight times xmnf2 of delay_cell
xms2p y2 out vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u $ eight times xms2p of delay_cell
xms2n y2 out vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ eight times xms2n of delay_cell
xmk2p1 k2p mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.720p ad=2.720p ps=16.68u pd=16.68u $ eight times xmk2p1 of delay_cell
xmk2p2 out y2 k2p vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.720p ad=2.720p ps=16.68u pd=16.68u $ eight times xmk2p2 of delay_cell
xmk2n1 k2n mid vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u $ eight times xmk2n1 of delay_cell
xmk2n2 out y2 k2n vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u $ eight times xmk2n2 of delay_cell
xcwmid mid vss cparasitic c=3f $ longer internal wire of the wider cell
.ends loop_cell
