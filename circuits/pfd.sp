* tri-state phase-frequency detector, armed by the first fb edge after reset
.subckt pfd ref fb rstn up upb dn dnb vdd vss

* input inverters sharpen the slow starved edges and form the tap load on lin and the last tap
xir1 refn ref vdd vss sg13g2_inv_1
xir2 refs refn vdd vss sg13g2_inv_1
xif1 fbn fb vdd vss sg13g2_inv_1
xif2 fbs fbn vdd vss sg13g2_inv_1
xmtr vss refn vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u $ trim load on ref, sized so that the static phase error of the low-current pump at tt is within 6 ps

* up flop, set by ref
xmu1 au1 rstu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2 au refs au1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu3 au rstu vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmu4 qbu au vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu5 qbu au bu vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu6 bu refs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiu1 upi qbu vdd vss sg13g2_inv_1
xiu2 upb upi vdd vss sg13g2_inv_1
xmtun up vdd upi vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pass gate matches the delay of xiu2
xmtup up vss upi vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dn flop, set by fb
xmd1 ad1 rstd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2 ad fbs ad1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3 ad rstd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmd4 qbd ad vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd5 qbd ad bd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd6 bd fbs vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xid1 dni qbd vdd vss sg13g2_inv_1
xid2 dnb dni vdd vss sg13g2_inv_1
xmtdn dn vdd dni vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtdp dn vss dni vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset when both are set
xnp pair upi dni vdd vss sg13g2_nand2_1
xnru rstu pair arm vdd vss sg13g2_nand2_1
xnrd rstd pair rstn vdd vss sg13g2_nand2_1

* up stays reset until dn has fired once, so that a line edge is compared with the next ref edge
xna1 arm qbd armb vdd vss sg13g2_nand2_1
xna2 armb rstn arm vdd vss sg13g2_nand2_1
xnaq armq qbu vss vdd vss sg13g2_nand2_1 $ loads qbu as the latch loads qbd

xcwu up vss cparasitic c=1f
xcwub upb vss cparasitic c=1f
xcwd dn vss cparasitic c=1f
xcwdb dnb vss cparasitic c=1f
xcwr pair vss cparasitic c=0.5f
.ends pfd
