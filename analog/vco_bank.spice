.subckt vco_bank outp outn vtune band0 band1 band2 band3 vdd vss

* varactors
xvarisop vtune varbias vss rppd w=0.5u l=20u
xvarp varbias outp varbias varbias sg13_lv_nmos w=8u l=0.5u ng=4 rfmode=1
xvarn varbias outn varbias varbias sg13_lv_nmos w=8u l=0.5u ng=4 rfmode=1

* bit 0
xcap0p outp plate0p cap_cmim w=3.3u l=3.3u
xcap0n outn plate0n cap_cmim w=3.3u l=3.3u
xswitch0 plate0p band0 plate0n vss sg13_lv_nmos w=3u l=0.13u
xdown0p plate0p band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdown0n plate0n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xup0p plate0p band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xup0n plate0n band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* bit 1
xcap1p outp plate1p cap_cmim w=4.6u l=4.6u
xcap1n outn plate1n cap_cmim w=4.6u l=4.6u
xswitch1 plate1p band1 plate1n vss sg13_lv_nmos w=6u l=0.13u ng=2
xdown1p plate1p band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdown1n plate1n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xup1p plate1p band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xup1n plate1n band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* bit 2
xcap2p outp plate2p cap_cmim w=6.5u l=6.5u
xcap2n outn plate2n cap_cmim w=6.5u l=6.5u
xswitch2 plate2p band2 plate2n vss sg13_lv_nmos w=12u l=0.13u ng=4
xdown2p plate2p band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdown2n plate2n band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xup2p plate2p band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xup2n plate2n band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* bit 3
xcap3p outp plate3p cap_cmim w=9.2u l=9.2u
xcap3n outn plate3n cap_cmim w=9.2u l=9.2u
xswitch3 plate3p band3 plate3n vss sg13_lv_nmos w=24u l=0.13u ng=8
xdown3p plate3p band3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xdown3n plate3n band3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xup3p plate3p band3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xup3n plate3n band3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

.ends vco_bank
