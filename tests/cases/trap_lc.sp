ideal tank under the trapezoidal rule at a fixed step
l1 a 0 1n
c1 a 0 0.7036p
r1 a 0 1e9
.ic v(a)=1
.option method=trap
.tran 3.33e-12 4n 0 3.33e-12 uic
.control
run
meas tran t1 when v(a)=0 rise=2
meas tran t2 when v(a)=0 rise=12
let f = 10/(t2-t1)
print f
.endc
.end
