* current-starved delay cell, each starved inverter followed by two plain ones
* Every edge crosses one nmos-starved and one pmos-starved node, so the nmos to pmos delay difference does
* not change a ring pulse's width at any corner. A closing switch shares the starved node's charge with the channel of the long starving device, and
* the rest of the swing then takes some 400 ps, so the keepers finish it once the restoring inverter has
* switched. Without them the next edge of a ring pulse finds the node short of its rail and the pulse shrinks.
.subckt delay_cell in out vc vbp vdd vss

* first half
xmps1 p1 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=8 as=3.4p ad=3.4p ps=25.44u pd=25.44u $ eight 1.25 um fingers; with the two-finger vc_bias diode the pmos current equals the nmos current
xmpf1 p1 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ floor, keeps the cell alive at vc below threshold
xmp1 s1 in p1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ switch, two 1 um fingers
xmn1 s1 in n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch, one 1 um finger
xmns1 n1 vc vss vss sg13_lv_nmos w=4.4u l=1.4u ng=4 as=1.496p ad=1.496p ps=11.52u pd=11.52u $ four 1.1 um fingers at 1.4 um for matching; lock at vc 0.38 to 0.70 V
xmnf1 n1 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ floor, as xmpf1
xmrn1 m1 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ restoring inverter, its input is most of the starved node's load
xmrp1 m1 s1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ two 1.5 um fingers
xmdn1 d1 m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the second half's switch pair
xmdp1 d1 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmkn1a kn1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper at the least width; at 0.5 um it held the node against the input edge and the cell was 40 % slower
xmkn1b s1 m1 kn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkp1a kp1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkp1b s1 m1 kp1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcws1 s1 vss cparasitic c=0.5f

* second half
xmps2 p2 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=8 as=3.4p ad=3.4p ps=25.44u pd=25.44u $ as xmps1
xmpf2 p2 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmpf1
xmp2 s2 d1 p2 vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ as xmp1
xmn2 s2 d1 n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xmn1
xmns2 n2 vc vss vss sg13_lv_nmos w=4.4u l=1.4u ng=4 as=1.496p ad=1.496p ps=11.52u pd=11.52u $ as xmns1
xmnf2 n2 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmnf1
xmrn2 m2 s2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xmrn1
xmrp2 m2 s2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ as xmrp1
xmdn2 out m2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the next cell, a tap and 2 fF of wire
xmdp2 out m2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ two 1.5 um fingers
xmkn2a kn2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmkn1a
xmkn2b s2 m2 kn2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ as xmkn1b
xmkp2a kp2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmkp1a
xmkp2b s2 m2 kp2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xmkp1b
xcws2 s2 vss cparasitic c=0.5f
.ends delay_cell
