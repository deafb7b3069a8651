.subckt cp vdd vss up upb dn dnb vctrl iref icp0 icp1 en

* logic inverters
xinvenp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic only
xinvenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic only
xinv0p icp0b icp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic only
xinv0n icp0b icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic only
xinv1p icp1b icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic only
xinv1n icp1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic only

* reference, 25 uA unit
xref refmid iref vss vss sg13_lv_nmos w=8u l=2u ; one unit
xrefcas iref ncas refmid vss sg13_lv_nmos w=16u l=0.5u ng=2 ; as the legs' cascodes, so xref sees their drain voltage
xrefoff iref enb vss vss sg13_lv_nmos w=1u l=0.13u ; power down, sinks iref

* cascode bias
xcassrc ncas pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; copy of xpdiode, 0.85 unit
xcasdiode ncas ncas vss vss sg13_lv_nmos w=3u l=2u ; leaves 0.16 to 0.23 V on the legs over the corners
xcasoff ncas enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; power down

* sink legs, 10 + 4 x icp0 + 8 x icp1 units
xdn0 nsink0 iref vss vss sg13_lv_nmos w=8u l=2u m=10 ; 250 uA base
xdn1 nsink1 ngate0 vss vss sg13_lv_nmos w=8u l=2u m=4 ; 100 uA step
xdn2 nsink2 ngate1 vss vss sg13_lv_nmos w=8u l=2u m=8 ; 200 uA step
xcas0 nsrc ncas nsink0 vss sg13_lv_nmos w=16u l=0.5u ng=2 m=10 ; one a unit, holds the leg current down to 0.3 V on nsrc
xcas1 nsrc ncas nsink1 vss sg13_lv_nmos w=16u l=0.5u ng=2 m=4 ; one a unit
xcas2 nsrc ncas nsink2 vss sg13_lv_nmos w=16u l=0.5u ng=2 m=8 ; one a unit
xon0n ngate0 icp0 iref vss sg13_lv_nmos w=0.5u l=0.13u ; gate switch
xoff0n ngate0 icp0b vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate switch
xon1n ngate1 icp1 iref vss sg13_lv_nmos w=0.5u l=0.13u ; gate switch
xoff1n ngate1 icp1b vss vss sg13_lv_nmos w=0.5u l=0.13u ; gate switch

* source legs, 85% from the mirror and the rest from the trim
* the feeder is 15% short so that the trim device always conducts and the
* servo can correct in both directions at every corner. it has no cascode
* because ncas comes from pgate, and a cascoded feeder would let the pump
* rest with no current at all.
xfeed pgate iref vss vss sg13_lv_nmos w=6.2u l=2u ; 0.85 unit at its higher drain voltage
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ; one unit
xpoff pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ; power down
xup0 psrc pgate vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=10 ; 10 units
xup1 psrc pgate0 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=4 ; 4 units
xup2 psrc pgate1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2 m=8 ; 8 units
xon0p pgate0 icp0b pgate vdd sg13_lv_pmos w=0.5u l=0.13u ; gate switch
xoff0p pgate0 icp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; gate switch
xon1p pgate1 icp1b pgate vdd sg13_lv_pmos w=0.5u l=0.13u ; gate switch
xoff1p pgate1 icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; gate switch
xtrim psrc trim vdd vdd sg13_lv_pmos w=96u l=0.5u ng=12 ; covers the sources' fall at 0.85 V and 1.14 V

* switch drivers
* four equal three-stage chains, so the up and down windows open and close together and
* vctrl sees only the difference of the two currents. the down pair takes its polarity from
* crossed inputs (dnb drives the vctrl switch, dn the replica switch).
xupa1p upd1 up vdd vdd sg13_lv_pmos w=2u l=0.13u ; light input stage
xupa1n upd1 up vss vss sg13_lv_nmos w=1u l=0.13u ; light input stage
xupa2p upd2 upd1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; taper
xupa2n upd2 upd1 vss vss sg13_lv_nmos w=2u l=0.13u ; taper
xupa3p swup_gate upd2 vdd vdd sg13_lv_pmos w=8u l=0.13u ; 25 ps into 32u
xupa3n swup_gate upd2 vss vss sg13_lv_nmos w=4u l=0.13u ; 25 ps into 32u
xupb1p upbd1 upb vdd vdd sg13_lv_pmos w=2u l=0.13u ; light input stage
xupb1n upbd1 upb vss vss sg13_lv_nmos w=1u l=0.13u ; light input stage
xupb2p upbd2 upbd1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; taper
xupb2n upbd2 upbd1 vss vss sg13_lv_nmos w=2u l=0.13u ; taper
xupb3p swupr_gate upbd2 vdd vdd sg13_lv_pmos w=8u l=0.13u ; 25 ps into 32u
xupb3n swupr_gate upbd2 vss vss sg13_lv_nmos w=4u l=0.13u ; 25 ps into 32u
xdna1p dnd1 dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ; light input stage
xdna1n dnd1 dnb vss vss sg13_lv_nmos w=1u l=0.13u ; light input stage
xdna2p dnd2 dnd1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; taper
xdna2n dnd2 dnd1 vss vss sg13_lv_nmos w=2u l=0.13u ; taper
xdna3p swdn_gate dnd2 vdd vdd sg13_lv_pmos w=8u l=0.13u ; 25 ps into 32u
xdna3n swdn_gate dnd2 vss vss sg13_lv_nmos w=4u l=0.13u ; 25 ps into 32u
xdnb1p dnbd1 dn vdd vdd sg13_lv_pmos w=2u l=0.13u ; light input stage
xdnb1n dnbd1 dn vss vss sg13_lv_nmos w=1u l=0.13u ; light input stage
xdnb2p dnbd2 dnbd1 vdd vdd sg13_lv_pmos w=4u l=0.13u ; taper
xdnb2n dnbd2 dnbd1 vss vss sg13_lv_nmos w=2u l=0.13u ; taper
xdnb3p swdnr_gate dnbd2 vdd vdd sg13_lv_pmos w=8u l=0.13u ; 25 ps into 32u
xdnb3n swdnr_gate dnbd2 vss vss sg13_lv_nmos w=4u l=0.13u ; 25 ps into 32u

* steering switches
xswup vctrl swup_gate psrc psrc sg13_lv_pmos w=32u l=0.13u ng=4 ; own well, no body effect at 0.85 V
xswupr rep swupr_gate psrc psrc sg13_lv_pmos w=32u l=0.13u ng=4 ; matches xswup
xswdn vctrl swdn_gate nsrc vss sg13_lv_nmos w=32u l=0.13u ng=4 ; as wide as xswup, so their edge charges cancel
xswdnr rep swdnr_gate nsrc vss sg13_lv_nmos w=32u l=0.13u ng=4 ; matches xswdn

* replica amplifier
* it trims the source current until the idle replica node sits at vctrl,
* which equalises the two currents at the present vctrl and leaves no
* step on psrc or nsrc when they are steered. it must follow the step that
* the filter resistor puts on vctrl within a few reference cycles, because
* psrc and nsrc (0.4 pF) otherwise share charge with vctrl at every pulse,
* which acts as 12 kOhm from vctrl to rep and halves the detector gain.
xtail atail iref vss vss sg13_lv_nmos w=0.8u l=1.6u ; about 2 uA, slews 2 V/us into 1 pF
xinctl trim vctrl atail vss sg13_lv_nmos w=4u l=0.5u ; weak inversion, works down to 0.35 V
xinrep amirror rep atail vss sg13_lv_nmos w=4u l=0.5u ; matches xinctl
xldm amirror amirror vdd vdd sg13_lv_pmos w=2u l=1u ; mirror load
xldo trim amirror vdd vdd sg13_lv_pmos w=2u l=1u ; mirror load
xct trim vdd cap_cmim w=26u l=26u ; 1 pF dominant pole, servo settles in about 60 ns
xcrep rep vss cap_cmim w=18u l=18u ; 0.5 pF, rep pole far above the servo's crossover
xtrimoff trim en vdd vdd sg13_lv_pmos w=1u l=0.13u ; power down
.ends cp
