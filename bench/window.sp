window comparator polarity at three control voltages

* vlow must be 1 below the low tap and vhigh 1 above the high tap. vctrl sits at a quarter,
* a half and three quarters of vdd, clear of the taps at 0.29 and 0.71 of vdd and of
* the comparators' 10 mV of hysteresis
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vpreset preset 0 0
vbelow below 0 {0.25 * vdd}
vinside inside 0 {0.5 * vdd}
vabove above 0 {0.75 * vdd}

* one tap divider, three comparator pairs, as each pair only puts gates on the taps
xlpf vdd 0 inside preset vtap_lo vtap_hi lpf
xbelow vdd 0 below vtap_lo vtap_hi vlow_below vhigh_below en vwin
xinside vdd 0 inside vtap_lo vtap_hi vlow_inside vhigh_inside en vwin
xabove vdd 0 above vtap_lo vtap_hi vlow_above vhigh_above en vwin

* the tap divider's first newton step is singular at slow without a path to ground
.option rshunt=1e9

.control
op
let half = v(vdd) / 2
let wrong = (v(vlow_below) lt half) + (v(vhigh_below) gt half)
let wrong = wrong + (v(vlow_inside) gt half) + (v(vhigh_inside) gt half)
let wrong = wrong + (v(vlow_above) gt half) + (v(vhigh_above) lt half)
let tap_low = v(vtap_lo)
let tap_high = v(vtap_hi)
echo "tap_low_v = $&tap_low"
echo "tap_high_v = $&tap_high"
echo "wrong_readings = $&wrong"
.endc
.end
