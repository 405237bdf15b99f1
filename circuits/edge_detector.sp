* ring pulse regenerator, width set by a dll-2 replica
.subckt edge_detector in en out vcw vbpw vdd vss

* rising edge at in, while en is high
* the set ends as soon as the latch has flipped, and the edge window closes long before the reset
* the window recovers slowly after each passage and so holds off a set that comes early, which keeps the
* loop period from running away as the cells carry charge over from one passage to the next
xwindow inlate in vdd vss sg13g2_inv_1
xcwindow inlate vss cap_cmim w=4.5u l=4.5u $ smaller than the first 6 um, so that the window recovers within the low time of the ring pulse
xarmed armedn en inlate qb vdd vss sg13g2_nand3_1
xarmedp armed armedn vdd vss sg13g2_inv_1
xset setn in armed vdd vss sg13g2_nand2_2

* pulse latch
xq q setn qb vdd vss sg13g2_nand2_1
xqb qb resetn q vdd vss sg13g2_nand2_1
xo1 qn q vdd vss sg13g2_inv_1
xo2 out qn vdd vss sg13g2_inv_8

* reset one dll-2 cell delay (tau2) after the rising edge
* resetn releases as soon as q falls, so the latch is free again long before the cell output returns low
xd out late vcw vbpw vdd vss delay_cell $ a dll cell, whose load here (one nand input) is about its tap load in the line
xr resetn late q vdd vss sg13g2_nand2_1

xcw1 setn vss cparasitic c=0.5f
xcw2 q vss cparasitic c=0.5f
xcw3 out vss cparasitic c=3f
xcw4 late vss cparasitic c=1f
.ends edge_detector
