* ring pulse regenerator: a rising edge at in, or a launch, starts a pulse about 650 ps wide at tt
.subckt edge_detector in launch en out vcw vbpw vdd vss

* set, once for each edge at in while en is high, or by launch
* armed is set while in is low and cleared by the pulse, so each edge sets it once whatever the input width
* en low also clears it, so a ring that rests high drains instead of holding its own set; without this the
* operating point can settle with the loop high and a fastclk pulse leaves the core as soon as run rises
* two set gates in parallel, so the ring period holds 1.6 ns at ss
xset setn in armed launch vdd vss sg13g2_a21oi_2
xset2 setn in armed launch vdd vss sg13g2_a21oi_2
xarm armed in armedb vdd vss sg13g2_nand2_1
xarmb armedb qb armed en vdd vss sg13g2_nand3_1

* pulse latch, held reset while en is low; its own nand drives the first loop cell, two gates after the edge
xmqn1 out setn mq vss sg13_lv_nmos w=6u l=0.13u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u $ four 1.5 um fingers for the loop cell's 28 um of switch and keeper gates; at 3 um the ring period at ss was 1645 ps
xmqn2 mq qb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u $ as xmqn1
xmqp1 out setn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u $ as xmqn1
xmqp2 out qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 as=2.04p ad=2.04p ps=14.72u pd=14.72u $ as xmqn1
xqb qb resetn out vdd vss sg13g2_nand2_2

* reset one dll-2 cell delay after the set, and while en is low
* the pulse must outlast one loop cell delay, or its trailing edge reaches a starved node before that node has
* settled from the leading edge and the pulse shrinks from cell to cell
xd out late vcw vbpw vdd vss delay_cell
xen enn en vdd vss sg13g2_inv_1
xr resetn late out enn vdd vss sg13g2_a21oi_1

xcw1 setn vss cparasitic c=0.5f
xcw2 out vss cparasitic c=3f
xcw3 qb vss cparasitic c=1f
xcw4 late vss cparasitic c=1f
.ends edge_detector
