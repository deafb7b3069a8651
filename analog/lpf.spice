.subckt lpf vdd vss vctrl preset vtap_lo vtap_hi

* loop filter
* Values suit 400 uA at 150 MHz/V, and the loop keeps them at the measured
* 216 MHz/V by running the pump at 300 uA.
xc2 vctrl vss cap_cmim w=20u l=40u ; c2 1.2 pF, ripple pole near 9 times the crossover
xr vctrl zero vss rppd w=2u l=76u ; r 10 kOhm, sets the crossover with icp and kvco
xc1 zero vss cap_cmim w=50u l=50u m=12 ; c1 45 pF, zero near a ninth of the crossover

* reference divider, 6 uA
xdiv1 vdd vtap_hi vss rppd w=0.5u l=105u ; 0.35 V share, 7 of 24 parts
xdiv2 vtap_hi tap_mid vss rppd w=0.5u l=75u ; 0.25 V share
xdiv3 tap_mid vtap_lo vss rppd w=0.5u l=75u ; 0.25 V share
xdiv4 vtap_lo vss vss rppd w=0.5u l=105u ; 0.35 V share

* preset
* While preset is high a 1 kOhm pair stiffens the middle tap to about
* 0.5 kOhm, and two gates tie vctrl and the c1 node to it, which settles
* 46 pF to a few mV in well under 0.5 us. The stiffening pair is driven
* two gate delays after the gates so that it is still balanced while the
* gates open, otherwise its pull-up alone kicks vctrl by 0.1 V.
xinv1p presetb preset vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives 32u of gates
xinv1n presetb preset vss vss sg13_lv_nmos w=2u l=0.13u ; drives 32u of gates
xinv2p late presetb vdd vdd sg13_lv_pmos w=2u l=0.13u ; delay
xinv2n late presetb vss vss sg13_lv_nmos w=1u l=0.13u ; delay
xinv3p lateb late vdd vdd sg13_lv_pmos w=4u l=0.13u ; drives the pull-up
xinv3n lateb late vss vss sg13_lv_nmos w=2u l=0.13u ; drives the pull-up
xpup stiff_hi lateb vdd vdd sg13_lv_pmos w=30u l=0.13u ng=3 ; small against 1 kOhm
xrup stiff_hi tap_mid vss rppd w=2u l=7.5u ; 1 kOhm
xrdn tap_mid stiff_lo vss rppd w=2u l=7.5u ; 1 kOhm
xpdn stiff_lo late vss vss sg13_lv_nmos w=8u l=0.13u ; small against 1 kOhm
xtgcn vctrl preset tap_mid vss sg13_lv_nmos w=8u l=0.13u ; preset gate to vctrl
xtgcp vctrl presetb tap_mid vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; preset gate to vctrl
xtgzn zero preset tap_mid vss sg13_lv_nmos w=8u l=0.13u ; preset gate to c1
xtgzp zero presetb tap_mid vdd sg13_lv_pmos w=16u l=0.13u ng=2 ; preset gate to c1
.ends lpf
