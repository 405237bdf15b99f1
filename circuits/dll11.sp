* delay-locked line of 11 cells, locked to one reference period
.subckt dll11 clk rstn vc vbp ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vdd vss

* a dummy cell in front, so that the reference edge is a cell's edge, and one behind the last tap
xdin clk lin vc vbpl vdd vss delay_cell
xd1 lin ph1 vc vbpl vdd vss delay_cell
xd2 ph1 ph2 vc vbpl vdd vss delay_cell
xd3 ph2 ph3 vc vbpl vdd vss delay_cell
xd4 ph3 ph4 vc vbpl vdd vss delay_cell
xd5 ph4 ph5 vc vbpl vdd vss delay_cell
xd6 ph5 ph6 vc vbpl vdd vss delay_cell
xd7 ph6 ph7 vc vbpl vdd vss delay_cell
xd8 ph7 ph8 vc vbpl vdd vss delay_cell
xd9 ph8 ph9 vc vbpl vdd vss delay_cell
xd10 ph9 ph10 vc vbpl vdd vss delay_cell
xd11 ph10 ph11 vc vbpl vdd vss delay_cell
xdout ph11 lout vc vbpl vdd vss delay_cell

* tap loads, the pfd input stands in for it on lin and the last tap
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
* The channels' starving gates and decoupling on vc (about 59 pF) are the loop capacitance, so the line
* takes two pumps.
xpfd lin ph11 rstn up upb dn dnb vdd vss pfd
xcp up upb dn dnb vc vdd vss charge_pump m=2

* pmos bias: the line has its own, which follows vc within a few ns; vbp for the channels (about 47 pF)
* settles with a time constant of 50 to 80 ns
* The locked edge depends on vbp about as much as on vc (25 ps/mV for the 12-cell line), so on one shared
* vbp the loop overshot by 390 ps and did not lock in 450 ns (dll2_lock at ff_1v32_m20). Note that the two
* vc_bias copies differ by their mismatch, which moves the channels' delay against the line's.
xbiasl vc vbpl vdd vss vc_bias
xbias vc vbp vdd vss vc_bias m=6 $ 6 in parallel, so that the channels' vbp settles within the lock wait

* preset to the shortest delay while rstn is low
xrstb rstb rstn vdd vss sg13g2_inv_1
xmpre vc rstn vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 as=12.24p ad=10.88p ps=78.12u pd=69.44u $ charges vc to vdd during the supply ramp; long, to keep its leakage off the lock
xmbprel vbpl rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vbp would start at vdd after power-up, where the line carries no edge
xmbpre vbp rstb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
xcwvc vc vss cparasitic c=10f
xcwvbpl vbpl vss cparasitic c=5f
xcwvbp vbp vss cparasitic c=10f
.ends dll11
