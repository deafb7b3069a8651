.subckt c2c vdd vss inp inn out outb en

* input coupling
xcp inp gp cap_cmim w=6u l=6u ; 54 fF, ten times the gate it feeds
xcn inn gn cap_cmim w=6u l=6u ; 54 fF, ten times the gate it feeds

* self-biased input inverters
xfbp xp gp vss rppd w=0.5u l=40u ; 21 kohm, high-pass corner well below 2 ghz
xfbn xn gn vss rppd w=0.5u l=40u ; 21 kohm, high-pass corner well below 2 ghz
xn1p xp gp f1p vss sg13_lv_nmos w=1.5u l=0.13u ; gain at 2 ghz for 0.15 v a side at slow
xp1p xp gp vdd vdd sg13_lv_pmos w=3u l=0.13u ; twice the nmos, trip near mid-supply
xn1n xn gn f1n vss sg13_lv_nmos w=1.5u l=0.13u ; gain at 2 ghz for 0.15 v a side at slow
xp1n xn gn vdd vdd sg13_lv_pmos w=3u l=0.13u ; twice the nmos, trip near mid-supply

* second stage
* a copy of the first, so it trips at the same self-biased level
xn2p yp xp f2p vss sg13_lv_nmos w=1.5u l=0.13u ; copy of the first stage
xp2p yp xp vdd vdd sg13_lv_pmos w=3u l=0.13u ; copy of the first stage
xn2n yn xn f2n vss sg13_lv_nmos w=1.5u l=0.13u ; copy of the first stage
xp2n yn xn vdd vdd sg13_lv_pmos w=3u l=0.13u ; copy of the first stage

* enable footers
* en low cuts the self-bias current, and the second stage too, which would otherwise hold both yp and yn
* low against the latch
xf1p f1p en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; four times the inverter nmos, a few mv of drop
xf1n f1n en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; four times the inverter nmos, a few mv of drop
xf2p f2p en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; same as the first stage, so the trip points match
xf2n f2n en vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; same as the first stage, so the trip points match

* parking
* a cut first stage leaves xp and xn some 70 mv below vdd, which keeps the second stage pmos on enough to
* hold the latch near its trip point, so both are pulled fully high
xkp xp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, off in use
xkn xn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, off in use

* phase latch
* kept at a fifth of the second stage, or small inputs cannot flip it
xnlp yp yn vss vss sg13_lv_nmos w=0.3u l=0.13u ; a fifth of the second stage
xplp yp yn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; a fifth of the second stage
xnln yn yp vss vss sg13_lv_nmos w=0.3u l=0.13u ; a fifth of the second stage
xpln yn yp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; a fifth of the second stage

* output nands, parked high by en
xn3n out yn sn vss sg13_lv_nmos w=3u l=0.13u ; stacked pair as strong as one 1.5u device
xe3n sn en vss vss sg13_lv_nmos w=3u l=0.13u ; stacked pair as strong as one 1.5u device
xp3n out yn vdd vdd sg13_lv_pmos w=3u l=0.13u ; about 25 fF of load in 40 ps
xq3n out en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; parking only
xn3p outb yp sp vss sg13_lv_nmos w=3u l=0.13u ; stacked pair as strong as one 1.5u device
xe3p sp en vss vss sg13_lv_nmos w=3u l=0.13u ; stacked pair as strong as one 1.5u device
xp3p outb yp vdd vdd sg13_lv_pmos w=3u l=0.13u ; about 25 fF of load in 40 ps
xq3p outb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; parking only

.ends c2c
