.subckt vco_bank outp outn vtune band0 band1 band2 band3 vdd vss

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
xswitch0 plate0p band0 plate0n vss sg13_lv_nmos w=3.6u l=0.13u ng=1 ; on-state q near 20 against its capacitor, the drawn divider bank's finger count
xdown0p plate0p band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xdown0n plate0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xup0p plate0p band0 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz
xup0n plate0n band0 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz

* bit 1
xcap1p outp plate1p cap_cmim w=5.09u l=5.09u ; twice bit 0 after the switch parasitics
xcap1n outn plate1n cap_cmim w=5.09u l=5.09u ; twice bit 0 after the switch parasitics
xswitch1 plate1p band1 plate1n vss sg13_lv_nmos w=6.4u l=0.13u ng=1 ; on-state q near 20 against its capacitor, the drawn divider bank's finger count
xdown1p plate1p band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xdown1n plate1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xup1p plate1p band1 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz
xup1n plate1n band1 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz

* bit 2
xcap2p outp plate2p cap_cmim w=7.1u l=7.1u ; four times bit 0
xcap2n outn plate2n cap_cmim w=7.1u l=7.1u ; four times bit 0
xswitch2 plate2p band2 plate2n vss sg13_lv_nmos w=12.8u l=0.13u ng=5 ; on-state q near 20 against its capacitor, the drawn divider bank's finger count
xdown2p plate2p band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xdown2n plate2n band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xup2p plate2p band2 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz
xup2n plate2n band2 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz

* bit 3
xcap3p outp plate3p cap_cmim w=9.95u l=9.95u ; eight times bit 0
xcap3n outn plate3n cap_cmim w=9.95u l=9.95u ; eight times bit 0
xswitch3 plate3p band3 plate3n vss sg13_lv_nmos w=25.6u l=0.13u ng=5 ; on-state q near 20 against its capacitor, the drawn divider bank's finger count
xdown3p plate3p band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xdown3n plate3n band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the plates at vss when on
xup3p plate3p band3 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz
xup3n plate3n band3 vdd vdd sg13_lv_pmos w=0.15u l=1u ; 70 kohm, far above the plate reactance at 2 ghz

* wire estimates
* Each node's wiring in the drawn ilfd_bank, since the same script will draw this
* bank. Written by bench/wire_estimate.py bank from the extracted ilfd_bank.
cwire_band0_plate0n band0 plate0n 0.52f
cwire_band0_plate0p band0 plate0p 0.42f
cwire_band0_plate1n band0 plate1n 0.14f
cwire_band0_plate1p band0 plate1p 0.15f
cwire_band1_plate1n band1 plate1n 0.56f
cwire_band1_plate1p band1 plate1p 0.41f
cwire_band1_plate2n band1 plate2n 0.11f
cwire_band1_plate2p band1 plate2p 0.12f
cwire_band2_plate2n band2 plate2n 0.72f
cwire_band2_plate2p band2 plate2p 0.62f
cwire_band3_plate3n band3 plate3n 0.86f
cwire_band3_plate3p band3 plate3p 0.69f
cwire_gatean_gatebn gatean gatebn 0.98f
cwire_gatean_outn gatean outn 1.66f
cwire_gatean_varbias gatean varbias 0.91f
cwire_gatean_vdd gatean vdd 0.34f
cwire_gateap_gatebp gateap gatebp 0.98f
cwire_gateap_outp gateap outp 1.66f
cwire_gateap_varbias gateap varbias 0.92f
cwire_gateap_vdd gateap vdd 0.40f
cwire_gatebiasa_gatebiasb gatebiasa gatebiasb 3.70f
cwire_gatebiasa_outp gatebiasa outp 0.47f
cwire_gatebiasa_varbias gatebiasa varbias 0.69f
cwire_gatebiasb_outn gatebiasb outn 0.48f
cwire_gatebiasb_varbias gatebiasb varbias 0.69f
cwire_gatebn_outn gatebn outn 1.09f
cwire_gatebn_plate3n gatebn plate3n 0.39f
cwire_gatebn_varbias gatebn varbias 0.82f
cwire_gatebn_vdd gatebn vdd 0.42f
cwire_gatebp_outp gatebp outp 1.09f
cwire_gatebp_plate3p gatebp plate3p 0.39f
cwire_gatebp_varbias gatebp varbias 0.82f
cwire_gatebp_vdd gatebp vdd 0.42f
cwire_outn_outp outn outp 0.54f
cwire_outn_plate0n outn plate0n 0.46f
cwire_outn_plate1n outn plate1n 0.70f
cwire_outn_plate2n outn plate2n 0.80f
cwire_outn_plate3n outn plate3n 0.96f
cwire_outn_varbias outn varbias 1.02f
cwire_outn_vdd outn vdd 0.47f
cwire_outp_plate0p outp plate0p 0.46f
cwire_outp_plate1p outp plate1p 0.70f
cwire_outp_plate2p outp plate2p 0.80f
cwire_outp_plate3p outp plate3p 0.96f
cwire_outp_varbias outp varbias 1.04f
cwire_outp_vdd outp vdd 0.48f
cwire_outp_vtune outp vtune 0.16f
cwire_plate0n_plate0p plate0n plate0p 0.40f
cwire_plate0n_plate1n plate0n plate1n 0.21f
cwire_plate0n_vdd plate0n vdd 0.30f
cwire_plate0p_plate1p plate0p plate1p 0.21f
cwire_plate0p_vdd plate0p vdd 0.30f
cwire_plate1n_plate1p plate1n plate1p 0.69f
cwire_plate1n_plate2n plate1n plate2n 0.24f
cwire_plate1n_vdd plate1n vdd 0.55f
cwire_plate1p_plate2p plate1p plate2p 0.24f
cwire_plate1p_vdd plate1p vdd 0.55f
cwire_plate2n_plate2p plate2n plate2p 1.41f
cwire_plate2n_plate3n plate2n plate3n 0.31f
cwire_plate2n_vdd plate2n vdd 0.59f
cwire_plate2p_plate3p plate2p plate3p 0.31f
cwire_plate2p_vdd plate2p vdd 0.59f
cwire_plate3n_plate3p plate3n plate3p 2.72f
cwire_plate3n_vdd plate3n vdd 0.66f
cwire_plate3p_vdd plate3p vdd 0.63f
cwire_varbias_vdd varbias vdd 1.77f
cwire_varbias_vtune varbias vtune 0.46f
cwire_gatean_vss gatean vss 3.21f
cwire_gateap_vss gateap vss 3.19f
cwire_gatebiasa_vss gatebiasa vss 7.13f
cwire_gatebiasb_vss gatebiasb vss 7.58f
cwire_gatebn_vss gatebn vss 2.63f
cwire_gatebp_vss gatebp vss 2.63f
cwire_outn_vss outn vss 10.55f
cwire_outp_vss outp vss 10.47f
cwire_plate0n_vss plate0n vss 2.48f
cwire_plate0p_vss plate0p vss 2.50f
cwire_plate1n_vss plate1n vss 2.18f
cwire_plate1p_vss plate1p vss 2.21f
cwire_plate2n_vss plate2n vss 2.70f
cwire_plate2p_vss plate2p vss 2.71f
cwire_plate3n_vss plate3n vss 3.42f
cwire_plate3p_vss plate3p vss 3.50f
cwire_varbias_vss varbias vss 3.43f

.ends vco_bank
