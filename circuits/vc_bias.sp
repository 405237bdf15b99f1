* pmos starving bias from vc: a copy of the cell's starving nmos feeds a diode copy of its starving pmos, so
* each cell's pmos carries the current of its nmos and rising and falling delays match
.subckt vc_bias vc vbp vdd vss
xmn vbp vc vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the cell's starving nmos, so it tracks over corners; its 60 uA sets how fast vbp follows vc
xmp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ diode, the cell's starving pmos
xmnf vbp vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ the cell's floor, so the floors also mirror
xmpf vbp vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ the cell's pmos floor, carried by the diode as in the cell
.ends vc_bias
