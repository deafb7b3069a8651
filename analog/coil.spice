* coil pi model, q of 10 at its own frequency f
.subckt coil a b sub l=1n f=6e9 q=10 cpar=20f
lseries a mid {l}
rseries mid b {6.2832*f*l/q}
cshunta a sub {cpar/2}
cshuntb b sub {cpar/2}
.ends coil
