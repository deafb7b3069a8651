.subckt vco_core vdd vss outp outn nbias en band0 band1 band2 band3

* cross-coupled pair
xpairp outp outn common vss sg13_lv_nmos w=20u l=0.13u ng=10 ; gm well above the tank loss at 1.5 mA a side, short for low capacitance
xpairn outn outp common vss sg13_lv_nmos w=20u l=0.13u ng=10 ; gm well above the tank loss at 1.5 mA a side, short for low capacitance

* enable switch
* It sits in the tail's drain so that its drop does not upset the mirror.
xenable common en tail vss sg13_lv_nmos w=40u l=0.13u ng=10 ; under 70 mV at 4.3 mA

* tail
xtail tail nbias vss vss sg13_lv_nmos w=112u l=0.5u ng=28 ; 56 x the bias block's 50 uA diode, 2.8 mA at code 0

* band-weighted tail segments
* The tank loses Q as the band code adds switched capacitance (the coil's parallel
* resistance falls with frequency and the on switches add loss), and the swing fell
* by a third from code 0 to 15. Each band bit adds current in proportion to keep the
* swing, and with it the drive into the divider, nearly flat over the codes.
xseg0 seg0 nbias vss vss sg13_lv_nmos w=4u l=0.5u ; 100 uA
xsw0 tail band0 seg0 vss sg13_lv_nmos w=2u l=0.13u ; under 20 mV at 100 uA
xseg1 seg1 nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ; 200 uA
xsw1 tail band1 seg1 vss sg13_lv_nmos w=3u l=0.13u ; under 20 mV at 200 uA
xseg2 seg2 nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ; 400 uA
xsw2 tail band2 seg2 vss sg13_lv_nmos w=6u l=0.13u ; under 20 mV at 400 uA
xseg3 seg3 nbias vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ; 800 uA
xsw3 tail band3 seg3 vss sg13_lv_nmos w=12u l=0.13u ; under 20 mV at 800 uA

* dummy injection pair
xdummyp outp vss vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; the divider's injection pair, so both tanks carry its drain capacitance
xdummyn outn vss vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; the divider's injection pair, so both tanks carry its drain capacitance

* buffer input copy
* The divider tank carries the CML-to-CMOS buffer's input, 5.6 to 11.7 fF a side over the
* settings (AC at 2 GHz, schematic), so this tank carries its typical value.
xbufferp outp vss cap_cmim w=2.3u l=2.3u ; 7.9 fF, the buffer's input at typical
xbuffern outn vss cap_cmim w=2.3u l=2.3u ; 7.9 fF, the buffer's input at typical

* wire estimates
* The tank wiring of the drawn ilfd_core, written by bench/wire_estimate.py core. Its
* cross-coupled pair and injection pair stand for this pair and the dummy pair, whose
* gates sit on vss, and its trim, coupler and shunt straps for the buses to the coils.
cwire_common_outn common outn 5.61f
cwire_common_outp common outp 5.56f
cwire_outn_outp outn outp 5.26f
cwire_outn_vdd outn vdd 0.57f
cwire_outp_vdd outp vdd 0.57f
cwire_outn_vss outn vss 30.87f
cwire_outp_vss outp vss 32.22f

.ends vco_core
