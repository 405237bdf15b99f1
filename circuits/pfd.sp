* tri-state phase-frequency detector, armed by the first fb edge after reset
.subckt pfd ref fb rstn up upb dn dnb vdd vss

* up flop, set by ref; the line's starved edge drives it directly, as it drives a tap inverter
xmu1 au1 rstu vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu2 au ref au1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ with xmu6, about the gate load of a tap inverter
xmu3 au rstu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu4 qbu au vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu5 qbu au bu vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmu6 bu ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dn flop, set by fb, the same
xmd1 ad1 rstd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd2 ad fb ad1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd3 ad rstd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd4 qbd ad vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd5 qbd ad bd vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd6 bd fb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset when both are set
* Each reset gate takes qbu and qbd in both orders of its pmos stack, so both flops see the same load and
* both resets rise together whichever input comes last.
xrup1 rstu_a qbu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacks and pull-downs twice their previous width; alone they took 0.4 to 0.6 ps off the static error
xrup2 rstu qbd rstu_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrup3 rstu_b qbd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrup4 rstu qbu rstu_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrup5 rstu arm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrun1 rstu arm rstu_c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrun2 rstu_c qbu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrun3 rstu_c qbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdp1 rstd_a qbu vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdp2 rstd qbd rstd_a vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdp3 rstd_b qbd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdp4 rstd qbu rstd_b vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdp5 rstd rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdn1 rstd rstn rstd_c vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrdn2 rstd_c qbu vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdn3 rstd_c qbd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* up stays reset until dn has fired once, so that a line edge is compared with the next ref edge
xna1 arm qbd armb vdd vss sg13g2_nand2_1
xna2 armb arm rstn vdd vss sg13g2_nand2_1
xnaq armq qbu vss vdd vss sg13g2_nand2_1 $ loads qbu as the latch loads qbd

* drivers: up and dn switch the pump cells, upb and dnb their dummies
xiu0 qu qbu vdd vss sg13g2_buf_2 $ keeps the driver's load off qbu; with the wider reset path the up and dn overlap fell from 340 to 260 ps at ss and from 127 to 96 ps at ff
xiu1 up qu vdd vss sg13g2_inv_4 $ brings the switches of two pumps to the rail within the reset overlap; inv_8 left 1 to 2 ps more static error
xiu2 upb up vdd vss sg13g2_inv_2
xid0 qd qbd vdd vss sg13g2_buf_2
xid1 dn qd vdd vss sg13g2_inv_4
xid2 dnb dn vdd vss sg13g2_inv_2

xcwu up vss cparasitic c=1f
xcwub upb vss cparasitic c=1f
xcwd dn vss cparasitic c=1f
xcwdb dnb vss cparasitic c=1f
.ends pfd
