.subckt dcc vdd vss in out outb trim0 trim1 trim2 trim3 trim4 trim5 en

* input buffers
xpren early in vss vss sg13_lv_nmos w=1u l=0.13u $ about 4 fF on the c2c output
xprep early in vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the nmos for a centred threshold
xbufn edge early vss vss sg13_lv_nmos w=5u l=0.13u ng=4 $ sharp edges into the legs, the skew at slow grows with input slew
xbufp edge early vdd vdd sg13_lv_pmos w=10u l=0.13u ng=8 $ twice the nmos

* trim stage, fixed legs
xfixn skew edge vss vss sg13_lv_nmos w=1.5u l=0.13u $ 10 units, sets the range against the step with the 63 units of legs
xfixp skew edge vdd vdd sg13_lv_pmos w=2.7u l=0.13u $ 9 pmos units, balances the fixed nmos

* trim stage, pull-down legs on when the bit is high
xdn0s dn0 trim0 vss vss sg13_lv_nmos w=0.6u l=0.13u $ switch four times its leg so the leg sets the current
xdn0 skew edge dn0 vss sg13_lv_nmos w=0.15u l=0.2u $ unit leg, lengthened because a minimum-width leg drives more than half of the 2-unit leg
xdn1s dn1 trim1 vss vss sg13_lv_nmos w=1.2u l=0.13u $ 2 units
xdn1 skew edge dn1 vss sg13_lv_nmos w=0.3u l=0.13u $ 2 units
xdn2s dn2 trim2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 $ 4 units
xdn2 skew edge dn2 vss sg13_lv_nmos w=0.6u l=0.13u ng=2 $ 4 units
xdn3s dn3 trim3 vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 $ 8 units
xdn3 skew edge dn3 vss sg13_lv_nmos w=1.2u l=0.13u ng=4 $ 8 units
xdn4s dn4 trim4 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=8 $ 16 units
xdn4 skew edge dn4 vss sg13_lv_nmos w=2.4u l=0.13u ng=8 $ 16 units
xdn5s dn5 trim5 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=16 $ 32 units
xdn5 skew edge dn5 vss sg13_lv_nmos w=4.8u l=0.13u ng=16 $ 32 units

* trim stage, pull-up legs on when the bit is low
xup0s up0 trim0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ switch four times its leg
xup0 skew edge up0 vdd sg13_lv_pmos w=0.3u l=0.2u $ unit leg, twice the nmos unit, lengthened like xdn0
xup1s up1 trim1 vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ 2 units
xup1 skew edge up1 vdd sg13_lv_pmos w=0.6u l=0.13u $ 2 units
xup2s up2 trim2 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 $ 4 units
xup2 skew edge up2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=2 $ 4 units
xup3s up3 trim3 vdd vdd sg13_lv_pmos w=9.6u l=0.13u ng=4 $ 8 units
xup3 skew edge up3 vdd sg13_lv_pmos w=2.4u l=0.13u ng=4 $ 8 units
xup4s up4 trim4 vdd vdd sg13_lv_pmos w=19.2u l=0.13u ng=8 $ 16 units
xup4 skew edge up4 vdd sg13_lv_pmos w=4.8u l=0.13u ng=8 $ 16 units
xup5s up5 trim5 vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=16 $ 32 units
xup5 skew edge up5 vdd sg13_lv_pmos w=9.6u l=0.13u ng=16 $ 32 units

* restoring inverter
xrestn mid skew vss vss sg13_lv_nmos w=0.7u l=0.13u $ weak against the pmos, centres the untrimmed duty near code 32
xrestp mid skew vdd vdd sg13_lv_pmos w=1u l=0.13u $ light load on the trim node

* enable gate, low parks out low
xgaten1 gate mid gates vss sg13_lv_nmos w=2u l=0.13u $ stacked pair at twice the single width
xgaten2 gates en vss vss sg13_lv_nmos w=2u l=0.13u $ stacked pair
xgatep1 gate mid vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the output stage at fanout 5
xgatep2 gate en vdd vdd sg13_lv_pmos w=2u l=0.13u $ holds gate high when disabled

* output driver
xdrvn out gate vss vss sg13_lv_nmos w=6u l=0.13u ng=6 $ fast edges, since slow ones part the mean level from the mid-rail duty
xdrvp out gate vdd vdd sg13_lv_pmos w=12u l=0.13u ng=12 $ twice the nmos

* complement
xcompn1 outb mid comps vss sg13_lv_nmos w=0.5u l=0.13u $ light load only
xcompn2 comps en vss vss sg13_lv_nmos w=0.5u l=0.13u $ stacked pair
xcompp1 outb mid vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ light load only
xcompp2 outb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ parks outb high when disabled
.ends
