dividers bench: c2c, div2, div5 and pfd

.param f2g=2e9 vpeak=0.8 rsource=100
.param tref=5n toffset=100p
* the tspc nodes float in dc and the operating point fails at the fast corner, so the run
* starts from rest (uic) as a power-up
.option method=trap

* block supplies
vc2c vddc2c 0 {vdd}
vdiv2 vdddiv2 0 {vdd}
vdiv5 vdddiv5 0 {vdd}
vpfd vddpfd 0 {vdd}
vload vddload 0 {vdd}

* 2 ghz tank drive
* each side swings half the differential peak around vdd through the source resistance
vtp tankp 0 sin({vdd} {vpeak/2} {f2g} 0 0 0)
vtn tankn 0 sin({vdd} {vpeak/2} {f2g} 0 0 180)
rtp tankp inp {rsource}
rtn tankn inn {rsource}

* chain under test
xc2c vddc2c 0 inp inn out outb vddload c2c
xdiv2 vdddiv2 0 out q2 q2b div2
xdiv5 vdddiv5 0 q2 fb div5
xpfd vddpfd 0 ref fb 0 up upb dn dnb pfd

* c2c loads: duty corrector input on out, matched dummy on outb
xdccout dccout out vddload 0 sg13g2_inv_2
xdccout2 dccout2 out vddload 0 sg13g2_inv_2
xdccoutb dccoutb outb vddload 0 sg13g2_inv_2
xdccoutb2 dccoutb2 outb vddload 0 sg13g2_inv_2
xdummy vddload 0 outb dq dqb div2

* divider loads: qb of div2 and the 100 mhz feedback divider on fb
xq2bload q2bload q2b vddload 0 sg13g2_inv_1
xfb100 vddload 0 fb fb100 fb100b div2

* half-supply threshold for the measures
rmida vddload mid 10k
rmidb mid 0 10k

* reference through a kit inverter
vref refsrc 0 pulse(0 {vdd} 1n 30p 30p {tref/2-30p} {tref})
xrefinv ref refsrc vddload 0 sg13g2_inv_2

* pump switch driver loads
xlup lup up vddload 0 sg13g2_inv_8
xlupb lupb upb vddload 0 sg13g2_inv_8
xldn ldn dn vddload 0 sg13g2_inv_8
xldnb ldnb dnb vddload 0 sg13g2_inv_8

* detector alone, ref and fb in phase and fb late by toffset
vra sra 0 pulse(0 {vdd} 1n 30p 30p {tref/2-30p} {tref})
vfa sfa 0 pulse(0 {vdd} 1n 30p 30p {tref/2-30p} {tref})
vfb sfb 0 pulse(0 {vdd} {1n+toffset} 30p 30p {tref/2-30p} {tref})
xra refa sra vddload 0 sg13g2_inv_2
xrb refb sra vddload 0 sg13g2_inv_2
xfa fba sfa vddload 0 sg13g2_inv_2
xfb fbb sfb vddload 0 sg13g2_inv_2
xpfda vddload 0 refa fba 0 upa upba dna dnba pfd
xpfdb vddload 0 refb fbb 0 upb2 upbb2 dnb2 dnbb2 pfd
xla1 la1 upa vddload 0 sg13g2_inv_8
xla2 la2 upba vddload 0 sg13g2_inv_8
xla3 la3 dna vddload 0 sg13g2_inv_8
xla4 la4 dnba vddload 0 sg13g2_inv_8
xlb1 lb1 upb2 vddload 0 sg13g2_inv_8
xlb2 lb2 upbb2 vddload 0 sg13g2_inv_8
xlb3 lb3 dnb2 vddload 0 sg13g2_inv_8
xlb4 lb4 dnbb2 vddload 0 sg13g2_inv_8

.control
tran 2p 42n 0 5p uic
meas tran vsupply avg v(vddc2c) from=1n to=2n

* c2c duty, delay and skew, on the 2 ghz clock from 20 ns
let vdiff = v(inp)-v(inn)
meas tran t_in when vdiff=0 rise=41
meas tran t_out_rise when v(out)=v(mid) rise=1 td=t_in
meas tran t_out_fall when v(out)=v(mid) fall=1 td=t_out_rise
meas tran t_out_next when v(out)=v(mid) rise=1 td=t_out_fall
let t_out_early = t_out_rise-200e-12
meas tran t_outb_fall when v(outb)=v(mid) fall=1 td=t_out_early
let c2c_duty_pct = 100*(t_out_fall-t_out_rise)/(t_out_next-t_out_rise)
let c2c_delay_ps = 1e12*(t_out_rise-t_in)
let c2c_skew_ps = 1e12*(t_outb_fall-t_out_rise)
let c2c_period_ps = 1e12*(t_out_next-t_out_rise)

* divider frequencies
meas tran t_q2_a when v(q2)=v(mid) rise=10
meas tran t_q2_b when v(q2)=v(mid) rise=30
let div2_freq_mhz = 20/(t_q2_b-t_q2_a)/1e6
meas tran t_fb_a when v(fb)=v(mid) rise=3
meas tran t_fb_b when v(fb)=v(mid) rise=7
meas tran t_fb_fall when v(fb)=v(mid) fall=1 td=t_fb_a
let div5_freq_mhz = 4/(t_fb_b-t_fb_a)/1e6
let div5_duty_pct = 100*(t_fb_fall-t_fb_a)/((t_fb_b-t_fb_a)/4)
meas tran t_f100_a when v(fb100)=v(mid) rise=2
meas tran t_f100_b when v(fb100)=v(mid) rise=3
let fb100_freq_mhz = 1/(t_f100_b-t_f100_a)/1e6

* detector pulse widths, third reference cycle
meas tran t_upa_r when v(upa)=v(mid) rise=3
meas tran t_upa_f when v(upa)=v(mid) fall=1 td=t_upa_r
meas tran t_dna_r when v(dna)=v(mid) rise=3
meas tran t_dna_f when v(dna)=v(mid) fall=1 td=t_dna_r
meas tran t_upb_r when v(upb2)=v(mid) rise=3
meas tran t_upb_f when v(upb2)=v(mid) fall=1 td=t_upb_r
meas tran t_dnb_r when v(dnb2)=v(mid) rise=3
meas tran t_dnb_f when v(dnb2)=v(mid) fall=1 td=t_dnb_r
let t_upa_early = t_upa_r-100e-12
meas tran t_upba_f when v(upba)=v(mid) fall=1 td=t_upa_early
let pfd_up_inphase_ps = 1e12*(t_upa_f-t_upa_r)
let pfd_dn_inphase_ps = 1e12*(t_dna_f-t_dna_r)
let pfd_up_offset_ps = 1e12*(t_upb_f-t_upb_r)
let pfd_dn_offset_ps = 1e12*(t_dnb_f-t_dnb_r)
let pfd_difference_ps = 1e12*(t_upb_f-t_upb_r-t_dnb_f+t_dnb_r)
let pfd_offset_ps = 1e12*100e-12
let pfd_upb_skew_ps = 1e12*(t_upba_f-t_upa_r)

* chain detector, fb against ref at the chain's own phase
meas tran t_up_r when v(up)=v(mid) rise=3
meas tran t_up_f when v(up)=v(mid) fall=1 td=t_up_r
meas tran t_dn_r when v(dn)=v(mid) rise=3
meas tran t_dn_f when v(dn)=v(mid) fall=1 td=t_dn_r
let chain_up_ps = 1e12*(t_up_f-t_up_r)
let chain_dn_ps = 1e12*(t_dn_f-t_dn_r)

* supply power of each block, 20 to 40 ns
meas tran i_c2c avg i(vc2c) from=20n to=40n
meas tran i_div2 avg i(vdiv2) from=20n to=40n
meas tran i_div5 avg i(vdiv5) from=20n to=40n
meas tran i_pfd avg i(vpfd) from=20n to=40n
let c2c_power_mw = -1e3*vsupply*i_c2c
let div2_power_mw = -1e3*vsupply*i_div2
let div5_power_mw = -1e3*vsupply*i_div5
let pfd_power_mw = -1e3*vsupply*i_pfd


print c2c_duty_pct c2c_delay_ps c2c_skew_ps c2c_period_ps div2_freq_mhz
print div5_freq_mhz div5_duty_pct fb100_freq_mhz pfd_up_inphase_ps pfd_dn_inphase_ps
print pfd_up_offset_ps pfd_dn_offset_ps pfd_difference_ps pfd_offset_ps pfd_upb_skew_ps
print chain_up_ps chain_dn_ps c2c_power_mw div2_power_mw div5_power_mw pfd_power_mw
.endc

.end
