* vernier arbiter: edge requests, mutex with metastability filter, done latch
.subckt arbiter slow fast clear done vdd vss

* slow request, held for the slow fall of a skewed inverter after the rising edge
* the hold must outlast the time by which a winning fast edge leads and end before the next passage, also at tf = 650 ps
xnslow slate slow vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold of 240 to 340 ps
xpslow slate slow vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ready again 200 ps after the pulse
xcslow slate vss cap_cmim w=2.5u l=2.5u
xsreqn sreqn slow slate vdd vss sg13g2_nand2_1
xsreq sreq sreqn vdd vss sg13g2_inv_2

* fast request
xnfast flate fast vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpfast flate fast vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcfast flate vss cap_cmim w=2.5u l=2.5u
xfreqn freqn fast flate vdd vss sg13g2_nand2_1
xfreq freq freqn vdd vss sg13g2_inv_2

* mutex on the held requests, grants active low
xgs gsn sreq gfn vdd vss sg13g2_nand2_2
xgf gfn freq gsn vdd vss sg13g2_nand2_2

* metastability filter, a grant passes only once its node leads the other by a threshold
xmfp gf gfn gsn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ source on the other grant node
xmfn gf gfn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsp gs gsn gfn vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn gs gsn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* done on a fast grant while the slow request is held, slow side mirrored for equal loads
xset setn gf sreq vdd vss sg13g2_nand2_1
xmirror unused gs freq vdd vss sg13g2_nand2_1
xclr clearn clear vdd vss sg13g2_inv_1
xdone done setn doneb vdd vss sg13g2_nand2_1
xdoneb doneb done clearn vdd vss sg13g2_nand2_1

xcw1 sreq vss cparasitic c=1f
xcw2 freq vss cparasitic c=1f
xcw3 gsn vss cparasitic c=0.5f
xcw4 gfn vss cparasitic c=0.5f
.ends arbiter
