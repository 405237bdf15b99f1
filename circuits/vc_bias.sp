* pmos starving bias from vc
.subckt vc_bias vc vbp vdd vss
xmn vbp vc vss vss sg13_lv_nmos w=1.1u l=1.4u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ one finger of the cell's starving nmos, a quarter of its current
xmp vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=2 as=0.85p ad=0.85p ps=6.36u pd=6.36u $ diode of two cell fingers, which keeps vbp at 0.36 V or more at the ss lock (one finger gave 0.24 V)
.ends vc_bias
