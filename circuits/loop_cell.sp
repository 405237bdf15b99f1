* vernier loop replica of delay_cell, every device eight times
* Copies are made with m: in the kit's models a device of eight times the fingers has about 19 % less gate and
* junction capacitance than eight single devices, and a fingered replica came out 21 % fast. The kit scales the
* mismatch of m copies by the square root of m, so they spread like eight separate devices (0.56 % against
* 0.57 % of current over 30 samples). The ring adds eight times the line cell's tap and wire load to each output.
.subckt loop_cell in out vc vbp vdd vss

* first half
xmps1 p1 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=8 m=8 as=3.4p ad=3.4p ps=25.44u pd=25.44u $ eight times xmps1 of delay_cell
xmpf1 p1 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight times xmpf1 of delay_cell
xmp1 s1 in p1 vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=8 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ eight times xmp1 of delay_cell
xmn1 s1 in n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight times xmn1 of delay_cell
xmns1 n1 vc vss vss sg13_lv_nmos w=4.4u l=1.4u ng=4 m=8 as=1.496p ad=1.496p ps=11.52u pd=11.52u $ eight times xmns1 of delay_cell
xmnf1 n1 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight times xmnf1 of delay_cell
xmrn1 m1 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ eight times xmrn1 of delay_cell
xmrp1 m1 s1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=8 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ eight times xmrp1 of delay_cell
xmdn1 d1 m1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight times xmdn1 of delay_cell
xmdp1 d1 m1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight times xmdp1 of delay_cell
xmkn1a kn1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight times xmkn1a of delay_cell
xmkn1b s1 m1 kn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight times xmkn1b of delay_cell
xmkp1a kp1 in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ eight times xmkp1a of delay_cell
xmkp1b s1 m1 kp1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ eight times xmkp1b of delay_cell
xcws1 s1 vss cparasitic c=4f

* second half
xmps2 p2 vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=8 m=8 as=3.4p ad=3.4p ps=25.44u pd=25.44u $ eight times xmps2 of delay_cell
xmpf2 p2 vss vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight times xmpf2 of delay_cell
xmp2 s2 d1 p2 vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=8 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ eight times xmp2 of delay_cell
xmn2 s2 d1 n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight times xmn2 of delay_cell
xmns2 n2 vc vss vss sg13_lv_nmos w=4.4u l=1.4u ng=4 m=8 as=1.496p ad=1.496p ps=11.52u pd=11.52u $ eight times xmns2 of delay_cell
xmnf2 n2 vdd vss vss sg13_lv_nmos w=0.15u l=4u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight times xmnf2 of delay_cell
xmrn2 m2 s2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ eight times xmrn2 of delay_cell
xmrp2 m2 s2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=8 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ eight times xmrp2 of delay_cell
xmdn2 out m2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ eight times xmdn2 of delay_cell
xmdp2 out m2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=8 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ eight times xmdp2 of delay_cell
xmkn2a kn2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight times xmkn2a of delay_cell
xmkn2b s2 m2 kn2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight times xmkn2b of delay_cell
xmkp2a kp2 d1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ eight times xmkp2a of delay_cell
xmkp2b s2 m2 kp2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ eight times xmkp2b of delay_cell
xcws2 s2 vss cparasitic c=4f
.ends loop_cell
