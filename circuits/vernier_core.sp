* vernier core: slow and fast loops, arbiter, bias decoupling
.subckt vernier_core start stop arm clear vc1 vbp1 vc2 vbp2 fastclk started done vdd vss

* run falls on done and is held low by clear
xrun run done clear vdd vss sg13g2_nor2_2

* slow loop, every cell on dll-2
xslow start arm vss run clear started slow vc2 vbp2 vc2 vbp2 vdd vss vernier_loop

* fast loop, its middle cell on dll-1
xfast stop arm close run clear faststarted fast vc1 vbp1 vc2 vbp2 vdd vss vernier_loop

* the fast capture closes one dll-2 cell delay after the slow start, which itself follows START by the
* capture's delay (about 0.4 ns at tt), so a start with no stop never pairs with a later stop
xcb1 startedn started vdd vss sg13g2_inv_1
xcb2 startedbuf startedn vdd vss sg13g2_inv_1
xcd startedbuf close vc2 vbp2 vdd vss delay_cell
xfb1 faststartedn faststarted vdd vss sg13g2_inv_1

* started of the fast loop gets the load of the slow one, so the started port must drive one buf_1 input
xstartdummy startdummy faststarted vdd vss sg13g2_buf_1

xarb slow fast clear done vdd vss arbiter

* threshold offset: one inverter input delays the slow edge at the arbiter, which moves every bin edge by as
* much; an inv_2 gave +10 ps at tt and +16 ps at ss, a first bin of 1.5 LSB at ss, so an inv_1 is used
xoff off slow vdd vss sg13g2_inv_1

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
