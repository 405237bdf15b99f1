* symmetric current-starved delay cell: two starved inverters, each with a completion keeper
* The starving devices are short (0.5 um, the least that design review R4 allows) and wide, so that their drain
* nodes recover within one loop period; a long starving device left a delay memory of a few percent from one
* passage to the next, and the LSB is the small difference of two such delays.
.subckt delay_cell in out vc vbp vdd vss

* first inverter
xmps1 p1 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ starving pmos, twice the nmos for equal rising and falling delays
xmpf1 p1 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ floor, a few percent of the current at lock, keeps the cell alive at vc below VT
xmp1 mid in p1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ switch, twice the nmos switch
xmn1 mid in n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, its pair sets the node load
xmns1 n1 vc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ starving nmos, locks at vc 0.54 (ff) to 0.76 V (ss) in the lines with their loads
xmnf1 n1 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ floor, as xmpf1
xms1p y1 mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small sense inverter, light load on mid
xms1n y1 mid vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* completion keeper: the input edge releases it, and once the sense inverter has flipped it drives mid to the
* rail, so that the node starts every passage from the same level
xmk1p1 k1p in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the switch, pulls the tail of a slow edge to the rail
xmk1p2 mid y1 k1p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk1n1 k1n in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the switch
xmk1n2 mid y1 k1n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second inverter, the same
xmps2 p2 vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as xmps1
xmpf2 p2 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmpf1
xmp2 out mid p2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmp1
xmn2 out mid n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmn1
xmns2 n2 vc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xmns1
xmnf2 n2 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmnf1
xms2p y2 out vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xms1p
xms2n y2 out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xms1n
xmk2p1 k2p mid vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmk1p1
xmk2p2 out y2 k2p vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmk2n1 k2n mid vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as xmk1n1
xmk2n2 out y2 k2n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xcwmid mid vss cparasitic c=0.5f $ internal wire between the two inverters
.ends delay_cell
