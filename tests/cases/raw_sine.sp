raw file with a known answer: 1 GHz sine of 0.5 V peak on 0.6 V, and a 2 mA load at 1.2 V
vsig sig 0 sin(0.6 0.5 1e9)
rsig sig 0 1k
vdd vdd 0 1.2
rload vdd 0 600
.tran 1p 4n 0 2p
.control
set filetype=binary
run
write sine.raw v(sig) i(vdd)
.endc
.end
