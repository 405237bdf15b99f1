* charge pump steered at the mirror outputs behind cascodes, current set by a starving replica
.subckt charge_pump up upb dn dnb vc vdd vss

* reference from a replica of the cell's starving nmos
xmrep gpc vc vss vss sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ a sixteenth of the cell's starving nmos in w/l, so the pump follows the cell current over corners on about 50 uA in all
xrp gp gpc vss rhigh w=0.5u l=12u $ drop of about 0.2 V at the reference current biases the cascodes
xmpr pr gp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmprc gp gpc pr vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* nmos reference
xmpn pn gp vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpnc gnc gpc pn vdd sg13_lv_pmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xrn gnc gn vss rhigh w=0.5u l=12u
xmnrc gn gnc nr vss sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnr nr gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch drives whose on phases overlap, so that a source is never left floating between its paths
xnu1 gu1 upb gu2 vdd vss sg13g2_nand2_1
xnu2 gu2 up gu1 vdd vss sg13g2_nand2_1
xiu1 hu1 gu1 vdd vss sg13g2_inv_1
xiu2 hu2 gu2 vdd vss sg13g2_inv_1
xmcu1 vss gu1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ loads the up latch as the switches load the dn latch
xmcu2 vss gu2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnd1 gd1 dnb gd2 vdd vss sg13g2_nand2_1
xnd2 gd2 dn gd1 vdd vss sg13g2_nand2_1

* up source, seven times the reference, steered between two cascodes near the rail
xmpo po gp vdd vdd sg13_lv_pmos w=42u l=0.5u ng=7 as=8.88p ad=8.88p ps=50.96u pd=50.96u
xmsu pa hu1 po vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsud pd hu2 po vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdu pa hu2 pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmdud pd hu1 pd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpc vc gpc pa vdd sg13_lv_pmos w=42u l=0.3u ng=7 as=8.88p ad=8.88p ps=50.96u pd=50.96u
xmpcd dump gpc pd vdd sg13_lv_pmos w=42u l=0.3u ng=7 as=8.88p ad=8.88p ps=50.96u pd=50.96u

* dn sink, the same in nmos
xmno no gn vss vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xmsd na gd1 no vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as wide as the pmos switches, so that the detector sees equal loads
xmsdd nd gd2 no vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdd na gd2 na vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmddd nd gd1 nd vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnc vc gnc na vss sg13_lv_nmos w=14u l=0.3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u
xmncd dump gnc nd vss sg13_lv_nmos w=14u l=0.3u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u

* the idle currents meet at the dump node, held near mid-supply
xmhn dump dump vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp dump dump vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* acquisition boost, an extra sink while dn lasts longer than three delay gates (0.9 to 1.3 ns),
* which a locked loop never reaches
xbi bin dnb vdd vss sg13g2_inv_1
xbiu biu upb vdd vss sg13g2_inv_1 $ loads upb as xbi loads dnb
xbd1 bd1 bin vdd vss sg13g2_dlygate4sd3_1
xbd2 bd2 bd1 vdd vss sg13g2_dlygate4sd3_1
xbd3 bd3 bd2 vdd vss sg13g2_dlygate4sd3_1
xba bdn bin bd3 vdd vss sg13g2_and2_1
xmbs vc bdn bs vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbc bs gn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ eight times the reference

xcwp po vss cparasitic c=1f
xcwn no vss cparasitic c=1f
xcwd dump vss cparasitic c=2f
.ends charge_pump
