.subckt vwin vdd vss vctrl vtap_lo vtap_hi vlow vhigh en

* enable inverter
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; logic only
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; logic only

* low comparator, pmos pair for inputs near 0.35 V
xlotail lotail enb vdd vdd sg13_lv_pmos w=0.3u l=12u ; about 2 uA with the gate at vss
xloin lofirst vctrl lotail vdd sg13_lv_pmos w=2u l=0.5u ; small gate, little kick
xloref lomirror vtap_lo lotail vdd sg13_lv_pmos w=2u l=0.5u ; matches xloin
xlomd lomirror lomirror vss vss sg13_lv_nmos w=1u l=1u ; mirror load
xlomo lofirst lomirror vss vss sg13_lv_nmos w=1u l=1u ; mirror load
xlohys lofirst losecond lotail vdd sg13_lv_pmos w=0.15u l=60u ; hysteresis, about 10 mV
xlocs losecond lofirst vss vss sg13_lv_nmos w=1u l=0.5u ; second stage
xloload losecond enb vdd vdd sg13_lv_pmos w=0.3u l=12u ; about 2 uA load
xlooff losecond en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds vlow low when disabled
xlooutp vlow losecond vdd vdd sg13_lv_pmos w=1u l=0.13u ; output
xlooutn vlow losecond vss vss sg13_lv_nmos w=0.5u l=0.13u ; output

* high comparator, nmos pair for inputs near 0.85 V
xhitail hitail en vss vss sg13_lv_nmos w=0.3u l=30u ; about 2 uA with the gate at vdd
xhiin himirror vctrl hitail vss sg13_lv_nmos w=2u l=0.5u ; on the diode side, little kick
xhiref hifirst vtap_hi hitail vss sg13_lv_nmos w=2u l=0.5u ; matches xhiin
xhimd himirror himirror vdd vdd sg13_lv_pmos w=1u l=1u ; mirror load
xhimo hifirst himirror vdd vdd sg13_lv_pmos w=1u l=1u ; mirror load
xhihys hifirst hisecond hitail vss sg13_lv_nmos w=0.15u l=60u ; hysteresis, about 10 mV
xhics hisecond hifirst vdd vdd sg13_lv_pmos w=2u l=0.5u ; second stage
xhiload hisecond en vss vss sg13_lv_nmos w=0.3u l=30u ; about 2 uA load
xhioff hisecond en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; holds vhigh low when disabled
xhioutp vhigh hisecond vdd vdd sg13_lv_pmos w=1u l=0.13u ; output
xhioutn vhigh hisecond vss vss sg13_lv_nmos w=0.5u l=0.13u ; output
.ends vwin
