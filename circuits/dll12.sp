* delay-locked line of 12 cells, locked to one reference period
.subckt dll12 clk rstn vc vbp ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 vdd vss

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
xd12 ph11 ph12 vc vbpl vdd vss delay_cell
xdout ph12 lout vc vbpl vdd vss delay_cell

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
xl11 ln11 ph11 vdd vss sg13g2_inv_1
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
xcw12 ph12 vss cparasitic c=2f
xcwout lout vss cparasitic c=2f

* loop
* The channels' starving gates and decoupling on vc (about 22 pF) are the loop capacitance.
xpfd lin ph12 rstn up upb dn dnb vdd vss pfd
xcp up upb dn dnb vc vdd vss charge_pump

* pmos bias: the line has its own, which follows vc within a few ns; vbp for the channels (about 20 pF)
* settles with a time constant of 50 to 80 ns
* The locked edge depends on vbp about as much as on vc (25 ps/mV for the 12-cell line), so on one shared
* vbp the loop overshot by 390 ps and did not lock in 450 ns (dll1_lock at ff_1v32_m20). Note that the two
* vc_bias copies differ by their mismatch, which moves the channels' delay against the line's.
xbiasl vc vbpl vdd vss vc_bias
xbias vc vbp vdd vss vc_bias m=4 $ 4 in parallel, so that the channels' vbp settles within the lock wait

* preset to the shortest delay while rstn is low
xrstb rstb rstn vdd vss sg13g2_inv_1
xmpre vc rstn vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ charges vc to vdd during the supply ramp; at l=0.13u its leakage (40 nA at ff, 85 C) shifted the lock by 1.7 ps
xmbprel vbpl rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vbp would start at vdd after power-up, where the line carries no edge
xmbpre vbp rstb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcwvc vc vss cparasitic c=10f
xcwvbpl vbpl vss cparasitic c=5f
xcwvbp vbp vss cparasitic c=10f
.ends dll12
