.subckt dcomp vdd vss clk ck chop hi

* clock average
xrc1 clk avg1 vss rppd w=1u l=19u b=0 $ 5 kOhm, 2.5 ns with 0.5 pF, ripple under 1 mV after the second pole
xcc1 avg1 vss cap_cmim w=18u l=18u $ 0.5 pF
xrc2 avg1 avg vss rppd w=1u l=19u b=0 $ second pole, 0.8 mV of 2 GHz ripple
xcc2 avg vss cap_cmim w=18u l=18u $ 0.5 pF, swamps the comparator kickback

* half-supply reference
xrtop vdd half1 vss rppd w=1u l=38.4u b=0 $ 10 kOhm pair, 60 uA, 1% long to aim at 49.75% for the mean of a clock with unequal edges
xrbot half1 vss vss rppd w=1u l=38u b=0 $ same geometry as the top for matching
xch1 half1 vss cap_cmim w=18u l=18u $ mirrors the clock side so both inputs settle alike
xrh2 half1 half vss rppd w=1u l=19u b=0 $ mirrors the clock side
xch2 half vss cap_cmim w=18u l=18u $ mirrors the clock side

* chop control
xchopn chopb chop vss vss sg13_lv_nmos w=0.3u l=0.13u $ static input
xchopp chopb chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ static input

* input swap
xsw1n avg chopb inp vss sg13_lv_nmos w=1u l=0.13u $ low resistance, its mismatch turns kickback into a chop-dependent offset
xsw1p avg chop inp vdd sg13_lv_pmos w=2u l=0.13u $ complementary gate for the mid-rail level
xsw2n half chopb inn vss sg13_lv_nmos w=1u l=0.13u $ same as its partner
xsw2p half chop inn vdd sg13_lv_pmos w=2u l=0.13u $ same as its partner
xsw3n avg chop inn vss sg13_lv_nmos w=1u l=0.13u $ same as its partner
xsw3p avg chopb inn vdd sg13_lv_pmos w=2u l=0.13u $ same as its partner
xsw4n half chop inp vss sg13_lv_nmos w=1u l=0.13u $ same as its partner
xsw4p half chopb inp vdd sg13_lv_pmos w=2u l=0.13u $ same as its partner

* kickback reservoirs behind the switches
xkickp inp vss cap_cmim w=8u l=8u $ 0.1 pF holds the gates while the pair kicks back
xkickn inn vss cap_cmim w=8u l=8u $ matched to xkickp

* strongarm latch, evaluates while ck is high
xtail tail ck vss vss sg13_lv_nmos w=2u l=0.13u $ fast evaluation
xinp dinp inp tail vss sg13_lv_nmos w=4u l=0.5u ng=2 $ 2 um2 for 3 mV sigma and gain over the latch offset
xinn dinn inn tail vss sg13_lv_nmos w=4u l=0.5u ng=2 $ matched to xinp
xlatn1 outn outp dinp vss sg13_lv_nmos w=1u l=0.5u $ long for matching, regeneration has nanoseconds
xlatn2 outp outn dinn vss sg13_lv_nmos w=1u l=0.5u $ long for matching, regeneration has nanoseconds
xlatp1 outn outp vdd vdd sg13_lv_pmos w=1u l=0.5u $ long for matching, regeneration has nanoseconds
xlatp2 outp outn vdd vdd sg13_lv_pmos w=1u l=0.5u $ long for matching, regeneration has nanoseconds
xpre1 outn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge in the low phase
xpre2 outp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ precharge in the low phase
xpre3 dinp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ clears the input pair drains to avoid memory
xpre4 dinn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ clears the input pair drains

* buffers isolate the strongarm from the latch state, whose gate load would bias the next decision
xbufn1 setp outn vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal load on both strongarm outputs
xbufp1 setp outn vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ equal load on both strongarm outputs
xbufn2 rstp outp vss vss sg13_lv_nmos w=0.3u l=0.13u $ equal load on both strongarm outputs
xbufp2 rstp outp vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ equal load on both strongarm outputs

* set-reset latch holds the decision through the precharge
xsetn1 qb setp vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, nor gate
xsetn2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, nor gate
xsetp1 qb setp sets vdd sg13_lv_pmos w=0.8u l=0.13u $ stacked pair
xsetp2 sets q vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ stacked pair
xrstn1 q rstp vss vss sg13_lv_nmos w=0.3u l=0.13u $ mirror of the set gate
xrstn2 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u $ mirror of the set gate
xrstp1 q rstp rsts vdd sg13_lv_pmos w=0.8u l=0.13u $ mirror of the set gate
xrstp2 rsts qb vdd vdd sg13_lv_pmos w=0.8u l=0.13u $ mirror of the set gate

* output swap, chop high takes the other latch side so hi keeps its sense
xmux1n sel chopb qb vss sg13_lv_nmos w=0.5u l=0.13u $ static select
xmux1p sel chop qb vdd sg13_lv_pmos w=1u l=0.13u $ static select
xmux2n sel chop q vss sg13_lv_nmos w=0.5u l=0.13u $ static select
xmux2p sel chopb q vdd sg13_lv_pmos w=1u l=0.13u $ static select
xhin hi sel vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives a synchroniser flip-flop
xhip hi sel vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the nmos
.ends
