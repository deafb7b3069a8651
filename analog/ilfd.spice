.subckt ilfd vdd vss inp inn outp outn vtune band0 band1 band2 band3 nbias vinj en

* one coil from each output to the supply, nine times the oscillator coil
xcoilp vdd outp vss coil l=6.75n f=2e9 q=10 cpar=20f
xcoiln vdd outn vss coil l=6.75n f=2e9 q=10 cpar=20f

xcore vdd vss inp inn outp outn nbias vinj en ilfd_core
xbank outp outn vtune band0 band1 band2 band3 vdd vss ilfd_bank

.ends ilfd
