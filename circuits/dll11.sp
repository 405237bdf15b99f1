* delay-locked line of 11 cells, locked to one reference period
.subckt dll11 clk rstn vc vbp ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vdd vss

* two dummy cells in front, so that the reference edge has the shape of a tap edge,
* and one behind the last tap
xdpre clk lpre vc vbp vdd vss delay_cell
xdin lpre lin vc vbp vdd vss delay_cell
xd1 lin ph1 vc vbp vdd vss delay_cell
xd2 ph1 ph2 vc vbp vdd vss delay_cell
xd3 ph2 ph3 vc vbp vdd vss delay_cell
xd4 ph3 ph4 vc vbp vdd vss delay_cell
xd5 ph4 ph5 vc vbp vdd vss delay_cell
xd6 ph5 ph6 vc vbp vdd vss delay_cell
xd7 ph6 ph7 vc vbp vdd vss delay_cell
xd8 ph7 ph8 vc vbp vdd vss delay_cell
xd9 ph8 ph9 vc vbp vdd vss delay_cell
xd10 ph9 ph10 vc vbp vdd vss delay_cell
xd11 ph10 ph11 vc vbp vdd vss delay_cell
xdout ph11 lout vc vbp vdd vss delay_cell

* tap loads, the pfd input stands in for it on lin and the last tap
xlpre lnpre lpre vdd vss sg13g2_inv_1
xl1 ln1 ph1 vdd vss sg13g2_inv_1
xl2 ln2 ph2 vdd vss sg13g2_inv_1
xl3 ln3 ph3 vdd vss sg13g2_inv_1
xl4 ln4 ph4 vdd vss sg13g2_inv_1
xl5 ln5 ph5 vdd vss sg13g2_inv_1
xl6 ln6 ph6 vdd vss sg13g2_inv_1
xl7 ln7 ph7 vdd vss sg13g2_inv_1
xl8 ln8 ph8 vdd vss sg13g2_inv_1
xl9 ln9 ph9 vdd vss sg13g2_inv_1
xl10 ln10 ph10 vdd vss sg13g2_inv_1
xcwpre lpre vss cparasitic c=2f
xcwin lin vss cparasitic c=2f
xcw1 ph1 vss cparasitic c=2f
xcw2 ph2 vss cparasitic c=2f
xcw3 ph3 vss cparasitic c=2f
xcw4 ph4 vss cparasitic c=2f
xcw5 ph5 vss cparasitic c=2f
xcw6 ph6 vss cparasitic c=2f
xcw7 ph7 vss cparasitic c=2f
xcw8 ph8 vss cparasitic c=2f
xcw9 ph9 vss cparasitic c=2f
xcw10 ph10 vss cparasitic c=2f
xcw11 ph11 vss cparasitic c=2f
xcwout lout vss cparasitic c=2f

* loop
xpfd lin ph11 rstn up upb dn dnb vdd vss pfd
xcp up upb dn dnb vc vdd vss charge_pump
xcf vc vss cap_cmim w=60u l=60u $ 5.4 pF, with the eight channels' starving gates a loop gain slow against the lag of vbp (about 20 ns)
xbias vc vbp vdd vss vc_bias
xbias2 vc vbp vdd vss vc_bias $ a second bias doubles the current into vbp, which carries the eight channels' largest pmos load
xmpre vc rstn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ holds vc at vdd (shortest delay) in reset, wide enough to charge the loop capacitance during the supply ramp
xcwvc vc vss cparasitic c=10f
xcwvbp vbp vss cparasitic c=10f
.ends dll11
