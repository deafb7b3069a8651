.subckt vco_bank outp outn vtune band0 band1 band2 band3 vdd vss

* varactor bias
* 10 kohm keeps the tank off vtune, pole near 60 mhz with the bypass
xisolate vtune varbias vss rppd w=0.5u l=19u
* bypass keeps tank harmonics off the varactor bias and the node well posed
xbypass varbias vss cap_cmim w=8u l=8u

* direct varactors
* gate at the tank level, steepest near vtune = 0.8 v
xvardirp varbias outp varbias varbias sg13_lv_nmos w=4.9u l=0.5u ng=2 rfmode=1
xvardirn varbias outn varbias varbias sg13_lv_nmos w=4.9u l=0.5u ng=2 rfmode=1

* offset varactor gate bias
* taps 0.28 v and 0.55 v below vdd spread the steep parts of the three groups over the window;
* the ladder follows vdd as the tank level does, and vtune carries no dc current
xladdertop vdd gatebiasa vss rppd w=0.5u l=54u
xladdermiddle gatebiasa gatebiasb vss rppd w=0.5u l=52u
xladderbottom gatebiasb vss vss rppd w=0.5u l=126u
xbypassa gatebiasa vss cap_cmim w=10u l=10u
xbypassb gatebiasb vss cap_cmim w=10u l=10u
xgatebiasap gatebiasa gateap vss rppd w=0.5u l=38u
xgatebiasan gatebiasa gatean vss rppd w=0.5u l=38u
xgatebiasbp gatebiasb gatebp vss rppd w=0.5u l=38u
xgatebiasbn gatebiasb gatebn vss rppd w=0.5u l=38u

* offset varactors
* coupled through 125 fF, five times the varactor
xcoupleap outp gateap cap_cmim w=9.1u l=9.1u
xcouplean outn gatean cap_cmim w=9.1u l=9.1u
xcouplebp outp gatebp cap_cmim w=9.1u l=9.1u
xcouplebn outn gatebn cap_cmim w=9.1u l=9.1u
xvaroffap varbias gateap varbias varbias sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1
xvaroffan varbias gatean varbias varbias sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1
xvaroffbp varbias gatebp varbias varbias sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1
xvaroffbn varbias gatebn varbias varbias sg13_lv_nmos w=3.1u l=0.5u ng=2 rfmode=1

* fixed capacitance
* sets code 0 near 6.42 ghz at vtune = 0.6 v with the dummy pair and the divider's 66 ff input
xfixedp outp vss cap_cmim w=19.24u l=19.24u
xfixedn outn vss cap_cmim w=19.24u l=19.24u

* bit 0
* 17.5 fF step a side; each switch scales with its capacitor for an on-state q near 20
xcap0p outp plate0p cap_cmim w=3.77u l=3.77u
xcap0n outn plate0n cap_cmim w=3.77u l=3.77u
xswitch0 plate0p band0 plate0n vss sg13_lv_nmos w=3.6u l=0.13u ng=2
xdown0p plate0p band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdown0n plate0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xup0p plate0p band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xup0n plate0n band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* bit 1
* twice bit 0, trimmed for the switch parasitics
xcap1p outp plate1p cap_cmim w=5.09u l=5.09u
xcap1n outn plate1n cap_cmim w=5.09u l=5.09u
xswitch1 plate1p band1 plate1n vss sg13_lv_nmos w=6.4u l=0.13u ng=4
xdown1p plate1p band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdown1n plate1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xup1p plate1p band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xup1n plate1n band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* bit 2
* four times bit 0
xcap2p outp plate2p cap_cmim w=7.1u l=7.1u
xcap2n outn plate2n cap_cmim w=7.1u l=7.1u
xswitch2 plate2p band2 plate2n vss sg13_lv_nmos w=12.8u l=0.13u ng=8
xdown2p plate2p band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdown2n plate2n band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xup2p plate2p band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xup2n plate2n band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* bit 3
* eight times bit 0
xcap3p outp plate3p cap_cmim w=9.95u l=9.95u
xcap3n outn plate3n cap_cmim w=9.95u l=9.95u
xswitch3 plate3p band3 plate3n vss sg13_lv_nmos w=25.6u l=0.13u ng=16
xdown3p plate3p band3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdown3n plate3n band3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xup3p plate3p band3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xup3n plate3n band3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

.ends vco_bank
