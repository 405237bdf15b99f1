* vernier core: slow and fast loops, arbiter, bias decoupling
.subckt vernier_core start stop arm clear vc1 vbp1 vc2 vbp2 fastclk started done vdd vss

* run falls on done and is held low by clear
xrun run done clear vdd vss sg13g2_nor2_2

* slow loop, both cells on dll-2
xslow start arm run clear started slow vc2 vbp2 vc2 vbp2 vc2 vbp2 vdd vss vernier_loop

* fast loop, cell a on dll-1
xfast stop arm run clear faststarted fast vc1 vbp1 vc2 vbp2 vc2 vbp2 vdd vss vernier_loop

* started of the fast loop gets the load of the slow one
xstartdummy startdummy faststarted vdd vss sg13g2_buf_1

xarb slow fast clear done vdd vss arbiter

* fast clock, with a matching dummy on the slow loop
xfastclk fastclk fast vdd vss sg13g2_buf_2
xslowclk slowclk slow vdd vss sg13g2_buf_2
xcwslowclk slowclk vss cparasitic c=5f

xcw1 slow vss cparasitic c=5f
xcw2 fast vss cparasitic c=5f
xcw3 run vss cparasitic c=5f

* bias decoupling, 1.4 pF each
xcvc1 vc1 vss cap_cmim w=30u l=30u
xcvbp1 vbp1 vdd cap_cmim w=30u l=30u
xcvc2 vc2 vss cap_cmim w=30u l=30u
xcvbp2 vbp2 vdd cap_cmim w=30u l=30u
.ends vernier_core
