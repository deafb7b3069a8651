.subckt c2c vdd vss inp inn out outb en

* input coupling
xcp inp gp cap_cmim w=6u l=6u
* 54 fF, ten times the inverter gate so the tank swing reaches it
xcn inn gn cap_cmim w=6u l=6u

* self-biased input inverters
xfbp xp gp vss rppd w=0.5u l=40u
* 21 kohm, input high-pass corner near 0.3 ghz after miller division
xfbn xn gn vss rppd w=0.5u l=40u
xn1p xp gp vss vss sg13_lv_nmos w=1u l=0.13u
xp1p xp gp vdd vdd sg13_lv_pmos w=2u l=0.13u
xn1n xn gn vss vss sg13_lv_nmos w=1u l=0.13u
xp1n xn gn vdd vdd sg13_lv_pmos w=2u l=0.13u

* second stage, parked high by en
xn2p yp xp sp vss sg13_lv_nmos w=1.5u l=0.13u
xe2p sp en vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2p yp xp vdd vdd sg13_lv_pmos w=3u l=0.13u
xq2p yp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn2n yn xn sn vss sg13_lv_nmos w=1.5u l=0.13u
xe2n sn en vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2n yn xn vdd vdd sg13_lv_pmos w=3u l=0.13u
xq2n yn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* phase latch
* the latch gates are nands on en so that parking pulls both sides the same way
xnlp yp yn lp vss sg13_lv_nmos w=0.5u l=0.13u
xelp lp en vss vss sg13_lv_nmos w=0.5u l=0.13u
xplp yp yn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnln yn yp ln vss sg13_lv_nmos w=0.5u l=0.13u
xeln ln en vss vss sg13_lv_nmos w=0.5u l=0.13u
xpln yn yp vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output drivers
* three inversions, so out takes its phase from the inn side
xn3n out yn vss vss sg13_lv_nmos w=2u l=0.13u
xp3n out yn vdd vdd sg13_lv_pmos w=5u l=0.13u
xn3p outb yp vss vss sg13_lv_nmos w=2u l=0.13u
xp3p outb yp vdd vdd sg13_lv_pmos w=5u l=0.13u

.ends c2c
