rudil loop with behavioural oscillator and dividers around the transistor detector, pump and filter
.include analog/bias.spice
.include analog/pfd.spice
.include analog/cp.spice
.include analog/lpf.spice
.include analog/vwin.spice

.param fref=200e6 ratio=30 ftarget=6e9 kvco=190e6 vstart=0.62 step=200p

vsupply vdd 0 {vdd}
vbench vddb 0 {vdd}

* reference with the phase step
vref ref_src 0 pulse(0 {vdd} {5n - step} 30p 30p {2.5n - 30p} 5n)
xrefbuf ref ref_src vddb 0 sg13g2_buf_2

* oscillator and dividers as one phase integrator, in reference cycles
gphase 0 phase value={(ftarget + kvco*(v(vtune) - vstart))/ratio}
cphase phase 0 1
bfb fb_src 0 v={vdd*(0.5 + 0.5*tanh(20*sin(6.2831853*v(phase) - 3.1415927)))}
xfbbuf fb fb_src vddb 0 sg13g2_buf_2

xbias vdd 0 vdd nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias
xpfd vdd 0 ref fb up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vtune iref_cp icp0 icp1 en_cp cp
xlpf vdd 0 vtune preset vtap_lo vtap_hi lpf
xvwin vdd 0 vtune vtap_lo vtap_hi vlow vhigh vdd vwin
xtie0 icp0 vddb 0 sg13g2_tielo
xtie1 icp1 vddb 0 sg13g2_tiehi
xtie2 preset vddb 0 sg13g2_tielo

* pump enabled mid-cycle once the detector has seen two edge pairs
vpump pump_src 0 pwl(0 0 12.5n 0 12.53n {vdd})
xpumpbuf en_cp pump_src vddb 0 sg13g2_buf_1

* nominal loads
xload_vco1 n1 nbias_vco 0 0 sg13_lv_nmos w=120u l=0.5u
xload_ilfd n2 nbias_ilfd 0 0 sg13_lv_nmos w=56u l=0.5u
rload1 vdd n1 100
rload2 vdd n2 100

.ic v(vtune)={vstart} v(phase)=-0.5
.tran 5p 1.2u 0 20p
.control
run
meas tran vtune_end avg v(vtune) from=1.1u to=1.2u
meas tran error_cycle2 trig v(ref) val=0.6 rise=2 targ v(fb) val=0.6 rise=2
meas tran error_cycle20 trig v(ref) val=0.6 rise=20 targ v(fb) val=0.6 rise=20
meas tran error_cycle60 trig v(ref) val=0.6 rise=60 targ v(fb) val=0.6 rise=60
meas tran error_cycle120 trig v(ref) val=0.6 rise=120 targ v(fb) val=0.6 rise=120
meas tran error_cycle235 trig v(ref) val=0.6 rise=235 targ v(fb) val=0.6 rise=235
set wr_singlescale
wrdata loop_behavioural.txt v(ref) v(fb) v(vtune)
.endc
.end
