bias block with its consumers' mirrors, start-up and power down

* supplies ramp from 0 V; en follows the supply, drops at 4 us and returns at 5 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vloads vdd_loads 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd} 4u {vdd} 4.01u 0 5u 0 5.01u {vdd})

xdut vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias

* consumer mirrors, each drawing through 13 kOhm so that the copy sits near its diode's drain voltage
xmirvco dvco nbias_vco 0 0 sg13_lv_nmos w=2u l=0.5u
xmirilfd dilfd nbias_ilfd 0 0 sg13_lv_nmos w=2u l=0.5u
xmirc2c dc2c nbias_c2c 0 0 sg13_lv_nmos w=2u l=0.5u
xresvco rvco dvco 0 rppd w=1u l=50u
xresilfd rilfd dilfd 0 rppd w=1u l=50u
xresc2c rc2c dc2c 0 rppd w=1u l=50u
vmetervco vdd_loads rvco 0
vmeterilfd vdd_loads rilfd 0
vmeterc2c vdd_loads rc2c 0

* the pump's reference diode
vmeterref iref_cp refdiode 0
xrefdiode refdiode refdiode 0 0 sg13_lv_nmos w=8u l=2u

* the injection pair's gates take no dc current
xinjgate 0 vinj 0 0 sg13_lv_nmos w=4u l=0.13u

.option method=trap
.tran 5n 7u 0 5n

.control
run
meas tran ivco find i(vmetervco) at=3.9u
meas tran iilfd find i(vmeterilfd) at=3.9u
meas tran ic2c find i(vmeterc2c) at=3.9u
meas tran iref find i(vmeterref) at=3.9u
meas tran vinjon find v(vinj) at=3.9u
meas tran vvco find v(nbias_vco) at=3.9u
meas tran isupply find i(vsupply) at=3.9u
meas tran vsupplyon find v(vdd) at=3.9u
meas tran ioff find i(vsupply) at=4.9u
meas tran vbiasoff find v(nbias_vco) at=4.9u
meas tran irefoff find i(vmeterref) at=4.9u
let startlevel = 0.9*ivco
meas tran istart when i(vmetervco)=$&startlevel cross=1
meas tran irestart find i(vmetervco) at=6.9u
let nbias_vco_ua = ivco*1e6
let nbias_ilfd_ua = iilfd*1e6
let nbias_c2c_ua = ic2c*1e6
let iref_cp_ua = iref*1e6
let vinj_v = vinjon
let nbias_vco_v = vvco
let supply_ua = -isupply*1e6
let bias_power_mw = -isupply*vsupplyon*1e3
let off_supply_ua = abs(ioff)*1e6
let off_nbias_mv = vbiasoff*1e3
let off_iref_ua = abs(irefoff)*1e6
let startup_us = istart*1e6
let restart_vco_ua = irestart*1e6
print nbias_vco_ua nbias_ilfd_ua nbias_c2c_ua iref_cp_ua vinj_v nbias_vco_v supply_ua bias_power_mw
print off_supply_ua off_nbias_mv off_iref_ua startup_us restart_vco_ua
.endc
.end
