.subckt vco_core vdd vss outp outn nbias en

* cross-coupled pair
xpairp outp outn common vss sg13_lv_nmos w=20u l=0.13u ng=10 ; gm well above the tank loss at 1.5 mA a side, short for low capacitance
xpairn outn outp common vss sg13_lv_nmos w=20u l=0.13u ng=10 ; gm well above the tank loss at 1.5 mA a side, short for low capacitance

* enable switch
* It sits in the tail's drain so that its drop does not upset the mirror.
xenable common en tail vss sg13_lv_nmos w=40u l=0.13u ng=10 ; under 50 mV at 3 mA

* tail
xtail tail nbias vss vss sg13_lv_nmos w=120u l=0.5u ng=24 ; 60 x the bias block's 50 uA diode, 3 mA

* dummy injection pair
xdummyp outp vss vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; the divider's injection pair, so both tanks carry its drain capacitance
xdummyn outn vss vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; the divider's injection pair, so both tanks carry its drain capacitance

.ends vco_core
