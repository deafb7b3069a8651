.subckt bias vdd vss en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic only
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic only

* constant-gm core, 10 uA a branch
xcore1 ngate ngate vss vss sg13_lv_nmos w=2u l=1u ; long for matching
xcore2 pgate ngate src vss sg13_lv_nmos w=2u l=1u m=4 ; four times xcore1
xrs src vss vss rppd w=1u l=37u ; sets 10 uA with the 4x ratio
xcore3 ngate pgate vdd vdd sg13_lv_pmos w=2u l=1u ; 0.2 V overdrive at 10 uA
xcore4 pgate pgate vdd vdd sg13_lv_pmos w=2u l=1u ; matches xcore3

* start-up
* The weak pull-up holds kick high and xstart3 pulls pgate down until the
* core conducts; xstart2 then drains kick, leaving about 1 uA in the pull-up.
xstart1 kick enb vdd vdd sg13_lv_pmos w=0.3u l=10u ; about 1 uA
xstart2 kick ngate vss vss sg13_lv_nmos w=2u l=1u ; copy of the core, beats xstart1
xstart3 pgate kick vss vss sg13_lv_nmos w=0.5u l=0.5u ; kick only

* power down
xoffp pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; switch
xoffn ngate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch

* 50 uA output diode for the buffer
xsrcc2c nbias_c2c pgate vdd vdd sg13_lv_pmos w=2u l=1u m=5 ; 5 x 10 uA
xdioc2c nbias_c2c nbias_c2c vss vss sg13_lv_nmos w=2u l=0.5u ; interface device
xoffc2c nbias_c2c enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch


* pump reference, vdd/4 over rppd
* The pump current follows vdd/R(rppd) rather than the core so that
* Icp x R of the filter holds over temperature and the resistor corner.
xhead top enb vdd vdd sg13_lv_pmos w=4u l=0.13u ; 6 mV drop at 6 uA
xdiv1 top half vss rppd w=0.5u l=200u ; 208 kOhm divider, 6 uA
xdiv2 half vref vss rppd w=0.5u l=100u ; quarter tap
xdiv3 vref vss vss rppd w=0.5u l=100u ; quarter tap
xtail tail pgate vdd vdd sg13_lv_pmos w=2u l=1u ; 10 uA tail
xina mirror sense tail vdd sg13_lv_pmos w=4u l=1u ; pmos pair for a 0.3 V input
xinb amp vref tail vdd sg13_lv_pmos w=4u l=1u ; matches xina
xlda mirror mirror foot vss sg13_lv_nmos w=1u l=1u ; mirror load
xldb amp mirror foot vss sg13_lv_nmos w=1u l=1u ; mirror load
xfoot foot en vss vss sg13_lv_nmos w=2u l=0.13u ; cuts the pair's path in power down
xcomp amp vdd cap_cmim w=10u l=10u ; dominant pole, 150 fF
xdrive sense amp vdd vdd sg13_lv_pmos w=4u l=1u ; 25 uA at 0.3 V drain
xrref sense vss vss rppd w=0.5u l=23u ; 12 kOhm, 0.3 V / 25 uA, filter resistor type
xcopy iref_cp amp vdd vdd sg13_lv_pmos w=4u l=1u ; copy of xdrive
xoffamp amp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; switch

* 50 uA oscillator diodes, vdd/R like the pump reference
* The constant-gm current fell to two thirds at -40 C and the oscillator swings with it,
* so both tails copy xdrive instead, whose current hardly moves with temperature.
xsrcvco nbias_vco amp vdd vdd sg13_lv_pmos w=8u l=1u ; twice xdrive
xdiovco nbias_vco nbias_vco vss vss sg13_lv_nmos w=2u l=0.5u ; interface device
xoffvco nbias_vco enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch
xsrcilfd nbias_ilfd amp vdd vdd sg13_lv_pmos w=9.33u l=1u ; 7/3 of xdrive, 58 uA, so the divider's tail holds its oscillation at fast against the injection's load
xdioilfd nbias_ilfd nbias_ilfd vss vss sg13_lv_nmos w=2u l=0.5u ; interface device
xoffilfd nbias_ilfd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch

* injection gate bias, a replica of one injection finger
* The follower lifts the replica's drain toward the pair's drains at vdd, so that
* drain-induced barrier lowering does not part the two. The drop across xshiftinj
* takes 0.1 V off the follower's gate-source voltage, which alone would leave the
* wide mirror no headroom at slow and -40 C.
xrefinj pref amp vdd vdd sg13_lv_pmos w=4u l=1u ; copy of xdrive, 25 uA
xdioref pref pref vss vss sg13_lv_nmos w=2u l=0.5u m=25 ; 1 uA a unit, so whole units set each current
xsinkinj pinj pref vss vss sg13_lv_nmos w=2u l=0.5u m=5 ; 5 uA
xpdioinj pinj pinj vdd vdd sg13_lv_pmos w=80u l=1u ng=8 ; wide and long, so its copies need under 0.1 V and match
xsrcinj lift pinj vdd vdd sg13_lv_pmos w=80u l=1u ng=8 ; 5 uA, with its drain lower than the pair's it sets 0.49 mA a side at typical
xreplica lift vinj vss vss sg13_lv_nmos w=2u l=0.13u ; one injection finger as drawn
xfollow vdd lift shift vss sg13_lv_nmos w=8u l=0.13u ng=4 ; 5 uA, weak inversion
xpullinj vinj pinj vdd vdd sg13_lv_pmos w=64u l=1u ng=8 ; 4 uA through xshiftinj
xshiftinj vinj shift vss rppd w=0.5u l=48u ; 25 kohm, 0.1 V at 4 uA, following vdd with the reference
xdropinj shift pref vss vss sg13_lv_nmos w=2u l=0.5u m=9 ; 9 uA, the pull-up's and the follower's
xcaplift lift vss cap_cmim w=14u l=14u ; 294 fF, the loop's dominant pole
xoffref pref enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch
xoffinj vinj enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch
xofflift lift enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; switch, so the follower is off too
.ends bias
