.subckt vco vdd vss outp outn vtune band0 band1 band2 band3 nbias en

* one coil from each output to the supply
xcoilp vdd outp vss coil l=0.75n f=6e9 q=10 cpar=20f
xcoiln vdd outn vss coil l=0.75n f=6e9 q=10 cpar=20f

xcore vdd vss outp outn nbias en band0 band1 band2 band3 vco_core
xbank outp outn vtune band0 band1 band2 band3 vdd vss vco_bank

.ends vco
