.subckt ilfd_core vdd vss inp inn outp outn nbias vinj en

* cross-coupled pair
xcrossp outp outn tail vss sg13_lv_nmos w=32u l=0.13u ng=4 ; gm about 3 x the loaded tank loss at 1.4 mA a side, 8u fingers as drawn since the tail sets the current
xcrossn outn outp tail vss sg13_lv_nmos w=32u l=0.13u ng=4 ; gm about 3 x the loaded tank loss at 1.4 mA a side, 8u fingers as drawn since the tail sets the current

* enable switch
* It sits in the tail's drain so that its drop does not upset the mirror.
xenable tail en switch vss sg13_lv_nmos w=20u l=0.13u ng=2 ; under 60 mV at 2.8 mA, 10u fingers as drawn

* tail
xtail switch nbias vss vss sg13_lv_nmos w=96u l=0.5u ng=48 ; 48 x the 58 uA diode, 2.8 mA, 2u fingers like the diode

* tail capacitor
xtailcap tail vss cap_cmim w=20u l=20u ; 600 fF lets the pair conduct in pulses, a fifth more swing at the same current

* tracking trim
* The lock range reaches further below than above, because injection pulls the divider down.
xtrimp outp vss cap_cmim w=2.31u l=2.31u ; 8 fF, places the five settings inside the lock range, slow toward its low edge and slow at -40 C toward its high
xtrimn outn vss cap_cmim w=2.31u l=2.31u ; 8 fF, places the five settings inside the lock range, slow toward its low edge and slow at -40 C toward its high

* injection couplers and gate bias
xcouplep inp gatep cap_cmim w=16u l=16u ; 384 fF, about six times the injection gate
xcouplen inn gaten cap_cmim w=16u l=16u ; 384 fF, about six times the injection gate
xbiasp gatep vinj vss rppd w=0.5u l=10u ; 5 kohm, corner near 80 mhz with the coupler
xbiasn gaten vinj vss rppd w=0.5u l=10u ; 5 kohm, corner near 80 mhz with the coupler

* dummy couplers into a copy of the injection gates
* The VCO tank sees the injection gates at vinj through the couplers, so this tank
* carries the same load. The copy's drain and source sit on vss, so it draws no current.
xdcouplep outp dgatep cap_cmim w=16u l=16u ; the coupler's size
xdcouplen outn dgaten cap_cmim w=16u l=16u ; the coupler's size
xdbiasp dgatep vinj vss rppd w=0.5u l=10u ; as the gate bias
xdbiasn dgaten vinj vss rppd w=0.5u l=10u ; as the gate bias
xdgatep vss dgatep vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; the injection pair's size
xdgaten vss dgaten vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; the injection pair's size

* injection pair
xinjectp outp gatep vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; wide and short for drain mixing, 0.49 mA a side at typical from the replica bias, 2u fingers since wider ones carry more there
xinjectn outn gaten vss vss sg13_lv_nmos w=80u l=0.13u ng=40 ; wide and short for drain mixing, 0.49 mA a side at typical from the replica bias, 2u fingers since wider ones carry more there

* q-lowering shunt
xshunt outp outn vss rppd w=2u l=11u ; 1.4 kohm, loaded q near 3 with the injection pair, for lock range

.ends ilfd_core
