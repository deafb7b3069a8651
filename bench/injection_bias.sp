injection pair current from the replica bias, outputs at the supply

vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias
xpumpdiode iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u
xvcodiode nbias_vco nbias_vco 0 0 sg13_lv_nmos w=2u l=0.5u
vtankp vdd outp 0
vtankn vdd outn 0
xcore vdd 0 vdd vdd outp outn nbias_ilfd vinj 0 ilfd_core

.control
op
let pair_ma = i(vtankp)*1e3
let pair_n_ma = i(vtankn)*1e3
let vinj_v = v(vinj)
print pair_ma pair_n_ma vinj_v
.endc
.end
