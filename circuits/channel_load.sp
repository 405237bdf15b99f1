* bias load of one further vernier channel: its starving gates and its decoupling on each bias
* The starving devices idle with their drains near the rails, so their gates are drawn with source and drain
* tied to the rail. Each copy is the line cell's own device, because a device of many fingers has less gate
* capacitance than as many single cells.
.subckt channel_load vc1 vbp1 vc2 vbp2 vdd vss

* dll-1 bias: fast cell b and the first cell of the close chain
xmn1 vss vc1 vss vss sg13_lv_nmos w=4.4u l=1.4u ng=4 m=18 as=1.496p ad=1.496p ps=11.52u pd=11.52u $ 18 copies of the cell's starving nmos, 110.9 um2 as in one core
xmp1 vdd vbp1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=8 m=18 as=3.4p ad=3.4p ps=25.44u pd=25.44u $ 18 copies of the starving pmos, 90 um2
xcn1 vc1 vss cap_cmim w=30u l=30u
xcp1 vbp1 vdd cap_cmim w=30u l=30u

* dll-2 bias: five loop cells, both regenerators and the second cell of the close chain
xmn2 vss vc2 vss vss sg13_lv_nmos w=4.4u l=1.4u ng=4 m=86 as=1.496p ad=1.496p ps=11.52u pd=11.52u $ 86 copies, 529.8 um2 as in one core
xmp2 vdd vbp2 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=8 m=86 as=3.4p ad=3.4p ps=25.44u pd=25.44u $ 86 copies, 430 um2
xcn2 vc2 vss cap_cmim w=30u l=30u
xcp2 vbp2 vdd cap_cmim w=30u l=30u
.ends channel_load
