* bank, extracted by Magic
.subckt bank outp outn vtune band0 vdd vss
Rfloat0 net_1_2 0 1e15
X0 outp plate0p cap_cmim l=3.77u w=3.77u
Cw0 outp vss 10f
Cw1 outp vss 0.4f
Cw2 outp plate0p 0.5f
Cw3 outp net_1_2 2f
Cw4 outn outp 0.05f
Cw5 band0 vss 3f
Cw6 band0 plate0p 0.3f
Cw7 plate0p vss 2.5e-15
.ends bank
