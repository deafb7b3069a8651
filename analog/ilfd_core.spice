.subckt ilfd_core vdd vss inp inn outp outn nbias vinj en

* cross-coupled pair
* gm about 3x the loaded tank loss at 1.2 mA a side
xcrossp outp outn tail vss sg13_lv_nmos w=32u l=0.13u ng=16
xcrossn outn outp tail vss sg13_lv_nmos w=32u l=0.13u ng=16

* enable switch
* in the drain of the tail so its drop does not upset the mirror
xenable tail en switch vss sg13_lv_nmos w=20u l=0.13u ng=10

* tail
* 48 x the 50 uA diode, 2.4 mA, with 2u fingers like the diode
xtail switch nbias vss vss sg13_lv_nmos w=96u l=0.5u ng=48

* tail capacitor
* 600 fF lets the pair conduct in pulses, which raises the swing by a fifth at the same current
xtailcap tail vss cap_cmim w=20u l=20u

* tracking trim
* 72 fF a side leaves the free-running divider about 0.4% fast, inside the lock range at every corner;
* the range reaches further below than above because injection pulls the divider down
xtrimp outp vss cap_cmim w=6.93u l=6.93u
xtrimn outn vss cap_cmim w=6.93u l=6.93u

* injection couplers and gate bias
* 384 fF, about six times the injection gate
xcouplep inp gatep cap_cmim w=16u l=16u
xcouplen inn gaten cap_cmim w=16u l=16u
* 5 kohm, corner near 80 mhz
xbiasp gatep vinj vss rppd w=0.5u l=10u
xbiasn gaten vinj vss rppd w=0.5u l=10u

* injection pair
* wide and short, for drain mixing at 0.37 mA a side near threshold
xinjectp outp gatep vss vss sg13_lv_nmos w=80u l=0.13u ng=40
xinjectn outn gaten vss vss sg13_lv_nmos w=80u l=0.13u ng=40

* q-lowering shunt
* 1.4 kohm across the tank, loaded q near 3 with the injection pair
xshunt outp outn vss rppd w=2u l=11u

.ends ilfd_core
