.subckt vco_core vdd vss outp outn nbias en

* cross-coupled pair
* gm well above the tank loss at 1.5 mA a side, minimum length for low capacitance
xpairp outp outn common vss sg13_lv_nmos w=20u l=0.13u ng=10
xpairn outn outp common vss sg13_lv_nmos w=20u l=0.13u ng=10

* enable switch
* in the drain of the tail so its drop does not upset the mirror
xenable common en tail vss sg13_lv_nmos w=40u l=0.13u ng=10

* tail
* 60 x the 50 uA diode of the bias block, 3 mA
xtail tail nbias vss vss sg13_lv_nmos w=120u l=0.5u ng=24

* dummy injection pair
* same size as the divider's injection pair, so both tanks carry its drain capacitance
xdummyp outp vss vss vss sg13_lv_nmos w=80u l=0.13u ng=40
xdummyn outn vss vss vss sg13_lv_nmos w=80u l=0.13u ng=40

.ends vco_core
