* charge pump: identical nmos cells for up and dn, the up cell driving a pmos mirror into vc
.subckt charge_pump up upb dn dnb vc vdd vss

* reference from a replica of the line cell's starving nmos
xmrep1 pref vc rep vss sg13_lv_nmos w=1.1u l=1.4u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ one finger of the cell's starving nmos, two in series
xmrep2 rep vc vss vss sg13_lv_nmos w=1.1u l=1.4u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u
xmpref pref pref vdd vdd sg13_lv_pmos w=5u l=1u ng=5 as=1.02p ad=1.02p ps=8.04u pd=8.04u $ five fingers; each six-finger copy carries 1.2 times the replica current
xmpn nbias pref vdd vdd sg13_lv_pmos w=6u l=1u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u $ three units' current, so nbias follows vc on the approach; at a third of it the pumps sank 3x their small-signal charge and the loop overshot 94 ps
xmpc ncasc pref vdd vdd sg13_lv_pmos w=6u l=1u ng=6 as=1.36p ad=1.02p ps=10.72u pd=8.04u

* nmos reference: three cell units, their gate taken above the cascode
xmnrc nbias ncasc nref vss sg13_lv_nmos w=3u l=0.5u ng=3 as=0.68p ad=0.68p ps=5.36u pd=5.36u $ three cascode units of the cells
xmnr nref nbias nsw vss sg13_lv_nmos w=1.5u l=0.5u ng=3 as=0.34p ad=0.34p ps=3.36u pd=3.36u $ three mirror units of the cells
xmnrs nsw vdd vss vss sg13_lv_nmos w=0.375u l=0.13u ng=1 as=0.1275p ad=0.1275p ps=1.43u pd=1.43u $ three units' share of the cell switch, so the reference sees the cells' source drop
xmncd ncasc ncasc vss vss sg13_lv_nmos w=0.6u l=2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak diode whose vgs tracks the cascode's plus the mirror's vdsat
* Each cell pulse pulls about 100 mV off the bias lines through the mirrors' gate capacitance, which
* halves the current of a short pulse, so both lines carry their own decoupling.
xcnb nbias vss cap_cmim w=25.8u l=25.8u
xcnc ncasc vss cap_cmim w=25.8u l=25.8u

* up cell into the pmos mirror, dn cell out of vc
* Both currents are switched by the same cell with the same drive and load, so the edges of the up and
* dn pulses carry the same charge.
xmus ups up vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ 8 to 16 mV drop at full current, copied by the reference; 14u cost driver power and 0.4 ps at ff
xmud ups upb ups vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ dummy, half the switch, driven from the complement
xmum upx nbias ups vss sg13_lv_nmos w=28u l=0.5u ng=56 as=4.93p ad=4.76p ps=48.72u pd=47.04u $ 56 units; loop gain per cycle 0.05 (ss_1v08_85) to 0.22 (ff_1v32_m20), set by the top end
xmuc mirror ncasc upx vss sg13_lv_nmos w=56u l=0.5u ng=56 as=9.86p ad=9.52p ps=77.72u pd=75.04u
xmds dns dn vss vss sg13_lv_nmos w=7u l=0.13u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u $ as the up cell
xmdd dns dnb dns vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xmdm dnx nbias dns vss sg13_lv_nmos w=28u l=0.5u ng=56 as=4.93p ad=4.76p ps=48.72u pd=47.04u
xmdc vc ncasc dnx vss sg13_lv_nmos w=56u l=0.5u ng=56 as=9.86p ad=9.52p ps=77.72u pd=75.04u

* pmos mirror into vc
xmm1 m1 mirror vdd vdd sg13_lv_pmos w=21u l=0.3u ng=14 as=4.08p ad=3.57p ps=29.44u pd=25.76u $ small gate, so it follows a short pulse; 42u left 4.3 ps of static error at ff
xmm1c mirror pcasc m1 vdd sg13_lv_pmos w=84u l=0.5u ng=28 as=15.3p ad=14.28p ps=100.2u pd=93.52u $ twice the previous 42u, with xmpcd, so up falls 2.2 % short of dn at the ss lock, not 3.5 %; short for speed, at l=1u and 2u the static error at ff grew to 4.3 and 10.9 ps
xmm2 m2 mirror vdd vdd sg13_lv_pmos w=21u l=0.3u ng=14 as=4.08p ad=3.57p ps=29.44u pd=25.76u
xmm2c vc pcasc m2 vdd sg13_lv_pmos w=84u l=0.5u ng=28 as=15.3p ad=14.28p ps=100.2u pd=93.52u

* standing current through the mirror, taken back out of vc
* Without it the mirror's gate falls to cut-off between pulses and takes six cycles to settle.
xmsa sa nbias vss vss sg13_lv_nmos w=0.75u l=4u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ about 1 uA; at 2 uA and l=2u the rest current into vc was 15 nA at ff (1 ps of static error), now 10 nA
xmsac mirror ncasc sa vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmsb sb nbias vss vss sg13_lv_nmos w=0.75u l=4u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmsbc vc ncasc sb vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* pmos cascode gate, from a third standing sink and an eighth of each cell
* While up is high the up copy pulls the gate down, so the cascodes keep the mirror in saturation at a
* full cell current and still give an exact ratio at the standing current. The dn copy only gives dn the
* same load.
xmsc sc nbias vss vss sg13_lv_nmos w=0.75u l=2u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmscc pcasc ncasc sc vss sg13_lv_nmos w=1.5u l=2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpcd pcasc pcasc vdd vdd sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ holds pcasc at 0.19 V under a full up current at the ss lock, where w=3u let it fall to 0.10 V and the output cascode left saturation
xmtus tus up vss vss sg13_lv_nmos w=0.875u l=0.13u ng=1 as=0.2975p ad=0.2975p ps=2.43u pd=2.43u $ an eighth of the cell
xmtum tux nbias tus vss sg13_lv_nmos w=3.5u l=0.5u ng=7 as=0.68p ad=0.68p ps=6.72u pd=6.72u
xmtuc pcasc ncasc tux vss sg13_lv_nmos w=7u l=0.5u ng=7 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xmtds tds dn vss vss sg13_lv_nmos w=0.875u l=0.13u ng=1 as=0.2975p ad=0.2975p ps=2.43u pd=2.43u
xmtdm tdx nbias tds vss sg13_lv_nmos w=3.5u l=0.5u ng=7 as=0.68p ad=0.68p ps=6.72u pd=6.72u
xmtdc vdd ncasc tdx vss sg13_lv_nmos w=7u l=0.5u ng=7 as=1.36p ad=1.36p ps=10.72u pd=10.72u

xcwus ups vss cparasitic c=1f
xcwds dns vss cparasitic c=1f
xcwm mirror vss cparasitic c=1f
.ends charge_pump
