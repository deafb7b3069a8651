.subckt ilfd_bank outp outn vtune band0 band1 band2 band3 vdd vss

* varactor bias
xisolate vtune varbias vss rppd w=0.5u l=3.8u ; 2 kohm, pole near 270 mhz with the bypass and varactors
xbypass varbias vss cap_cmim w=8u l=8u ; 96 fF keeps tank harmonics off the varactor bias

* direct varactors
xvardirp varbias outp varbias varbias sg13_lv_nmos w=4.9u l=0.5u ng=2 rfmode=1 ; gate at the tank level, steepest near vtune = 0.8 v
xvardirn varbias outn varbias varbias sg13_lv_nmos w=4.9u l=0.5u ng=2 rfmode=1 ; gate at the tank level, steepest near vtune = 0.8 v

* offset varactor gate bias
* The taps spread the steep parts of the three groups over the window. The ladder
* follows vdd as the tank level does, and vtune carries no dc current.
xladdertop vdd gatebiasa vss rppd w=0.5u l=54u ; 28 kohm, first tap 0.28 v below vdd
xladdermiddle gatebiasa gatebiasb vss rppd w=0.5u l=52u ; 27 kohm, second tap 0.55 v below vdd
xladderbottom gatebiasb vss vss rppd w=0.5u l=126u ; 65 kohm, ladder current about 10 ua
xbypassa gatebiasa vss cap_cmim w=10u l=10u ; 150 fF holds the tap at ac ground
xbypassb gatebiasb vss cap_cmim w=10u l=10u ; 150 fF holds the tap at ac ground
xgatebiasap gatebiasa gateap vss rppd w=0.5u l=38u ; 20 kohm feed, far above the coupler reactance
xgatebiasan gatebiasa gatean vss rppd w=0.5u l=38u ; 20 kohm feed, far above the coupler reactance
xgatebiasbp gatebiasb gatebp vss rppd w=0.5u l=38u ; 20 kohm feed, far above the coupler reactance
xgatebiasbn gatebiasb gatebn vss rppd w=0.5u l=38u ; 20 kohm feed, far above the coupler reactance

* offset varactors
xcoupleap outp gateap cap_cmim w=9.1u l=9.1u ; 125 fF, five times the varactor
xcouplean outn gatean cap_cmim w=9.1u l=9.1u ; 125 fF, five times the varactor
xcouplebp outp gatebp cap_cmim w=9.1u l=9.1u ; 125 fF, five times the varactor
xcouplebn outn gatebn cap_cmim w=9.1u l=9.1u ; 125 fF, five times the varactor
xvaroffap varbias gateap varbias varbias sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1 ; gate 0.28 v lower, steepest near vtune = 0.5 v
xvaroffan varbias gatean varbias varbias sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1 ; gate 0.28 v lower, steepest near vtune = 0.5 v
xvaroffbp varbias gatebp varbias varbias sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1 ; gate 0.55 v lower, steepest below the window, lifts its low end
xvaroffbn varbias gatebn varbias varbias sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1 ; gate 0.55 v lower, steepest below the window, lifts its low end

* fixed capacitance
xfixedp outp vss cap_cmim w=17.46u l=17.46u ; 460 fF, centres the bands on 5.85 to 6.15 ghz between slow and fast with the wire loads and the extracted divider core as the VCO's load
xfixedn outn vss cap_cmim w=17.46u l=17.46u ; 460 fF, centres the bands on 5.85 to 6.15 ghz between slow and fast with the wire loads and the extracted divider core as the VCO's load

* bit 0
xcap0p outp plate0p cap_cmim w=3.77u l=3.77u ; 17.5 fF step a side
xcap0n outn plate0n cap_cmim w=3.77u l=3.77u ; 17.5 fF step a side
xswitch0 plate0p band0 plate0n vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ; on-state q near 20 against its capacitor, one finger so that each plate meets one outer strip
xdown0p plate0p band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xdown0n plate0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xup0p plate0p band0 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz
xup0n plate0n band0 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz

* bit 1
xcap1p outp plate1p cap_cmim w=5.09u l=5.09u ; twice bit 0 after the switch parasitics
xcap1n outn plate1n cap_cmim w=5.09u l=5.09u ; twice bit 0 after the switch parasitics
xswitch1 plate1p band1 plate1n vss sg13_lv_nmos w=6.4u l=0.13u ng=1 ; on-state q near 20 against its capacitor, one finger so that each plate meets one outer strip
xdown1p plate1p band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xdown1n plate1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xup1p plate1p band1 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz
xup1n plate1n band1 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz

* bit 2
xcap2p outp plate2p cap_cmim w=7.1u l=7.1u ; four times bit 0
xcap2n outn plate2n cap_cmim w=7.1u l=7.1u ; four times bit 0
xswitch2 plate2p band2 plate2n vss sg13_lv_nmos w=12.8u l=0.13u ng=5 ; on-state q near 20 against its capacitor, an odd count gives each plate three strips
xdown2p plate2p band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xdown2n plate2n band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xup2p plate2p band2 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz
xup2n plate2n band2 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz

* bit 3
xcap3p outp plate3p cap_cmim w=9.95u l=9.95u ; eight times bit 0
xcap3n outn plate3n cap_cmim w=9.95u l=9.95u ; eight times bit 0
xswitch3 plate3p band3 plate3n vss sg13_lv_nmos w=25.6u l=0.13u ng=5 ; on-state q near 20 against its capacitor, an odd count gives each plate three strips
xdown3p plate3p band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xdown3n plate3n band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xup3p plate3p band3 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz
xup3n plate3n band3 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz

.ends ilfd_bank
