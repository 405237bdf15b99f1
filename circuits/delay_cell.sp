* symmetric current-starved delay cell, two inverters
.subckt delay_cell in out vc vbp vdd vss

* first inverter
xmps1 p1 vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ long starving device, 6 um2 against dL and Vt mismatch
xmpf1 p1 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ floor keeps the cell alive below VT
xmp1 mid in p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the nmos for equal edges
xmn1 mid in n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ sets the node load with its pmos
xmns1 n1 vc vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ lock at 0.50 to 0.63 V over corners
xmnf1 n1 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ floor keeps the cell alive below VT
xcw1 mid vss cparasitic c=0.5f

* second inverter
xmps2 p2 vbp vdd vdd sg13_lv_pmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpf2 p2 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp2 out mid p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2 out mid n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmns2 n2 vc vss vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnf2 n2 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends delay_cell
