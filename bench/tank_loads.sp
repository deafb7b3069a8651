tank loads that depend on bias, each tank's side, at the operating point

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias
xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u
xvcodiode nbias_vco nbias_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xc2cdiode nbias_c2c nbias_c2c 0 0 sg13_lv_nmos w=2u l=0.5u
xilfddiode nbias_ilfd nbias_ilfd 0 0 sg13_lv_nmos w=2u l=0.5u

* coupler into an injection gate, on the vco tank at 6 ghz
* The gate's drain sits on the divider tank, which is nearly a short at 6 ghz.
va ina 0 dc {vdd} ac 1
xca ina ga cap_cmim w=16u l=16u
xra ga vinj 0 rppd w=0.5u l=10u
xma vdd ga 0 0 sg13_lv_nmos w=80u l=0.13u ng=40

* dummy coupler into the gate copy, on the divider tank at 2 ghz
vb inb 0 dc {vdd} ac 1
xcb inb gb cap_cmim w=16u l=16u
xrb gb vinj 0 rppd w=0.5u l=10u
xmb 0 gb 0 0 sg13_lv_nmos w=80u l=0.13u ng=40

* injection drain on the divider tank at 2 ghz
* Its gate reaches the vco tank through the coupler, nearly a short at 2 ghz.
vc inc 0 dc {vdd} ac 1
xrc gc vinj 0 rppd w=0.5u l=10u
xcc gc vdd cap_cmim w=16u l=16u
xmc inc gc 0 0 sg13_lv_nmos w=80u l=0.13u ng=40

* dummy pair drain on the vco tank at 6 ghz
vd ind 0 dc {vdd} ac 1
xmd ind 0 0 0 sg13_lv_nmos w=80u l=0.13u ng=40

* buffer input on the divider tank at 2 ghz, driven differentially
vp inp 0 dc {vdd} ac 0.5
vn inn 0 dc {vdd} ac -0.5
xbuffer vdd 0 inp inn out outb en c2c
cout out 0 20f
coutb outb 0 20f

.control
ac lin 3 2e9 6e9
let w = 2*pi*frequency
let ca = imag(-i(va))/w
let cb = imag(-i(vb))/w
let cc = imag(-i(vc))/w
let cd = imag(-i(vd))/w
let cp = imag(-i(vp)/0.5)/w
let coupler_vco_ff = real(ca[2])*1e15
let coupler_divider_ff = real(cb[0])*1e15
let drain_divider_ff = real(cc[0])*1e15
let drain_vco_ff = real(cd[2])*1e15
let buffer_ff = real(cp[0])*1e15
let divider_excess_ff = coupler_divider_ff + drain_divider_ff + buffer_ff - coupler_vco_ff - drain_vco_ff - 7.9
print coupler_vco_ff coupler_divider_ff drain_divider_ff drain_vco_ff buffer_ff divider_excess_ff
.endc
.end
