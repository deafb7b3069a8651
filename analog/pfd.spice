.subckt pfd vdd vss ref fb hold up upb dn dnb

* hold
* the release is retimed to the next falling reference edge, because a release between a
* reference edge and its feedback edge would start the loop with a long pulse of the wrong sign
xholdinv holdb hold vdd vss sg13g2_inv_1 ; logic only
xrefclk refn ref vdd vss sg13g2_inv_1 ; one gate on ref for the retiming flip-flop
xfbclk fbn fb vdd vss sg13g2_inv_1 ; dummy, equal load on fb
xsync run held refn holdb holdb vdd vss sg13g2_dfrbp_1 ; asserts at once, releases on the next refn rise

* state flip-flops
xffu qu qun ref vdd rst vdd vss sg13g2_dfrbp_1 ; kit flip-flop
xffd qd qdn fb vdd rst vdd vss sg13g2_dfrbp_1 ; kit flip-flop

* reset when both are set or held
* the flip-flop needs about 260 ps from reset to q, so the pulse seen by the pump
* is cut earlier by the gates below, and the chain only sets how long both stay on
xrgate rstn qu qd held vdd vss sg13g2_a21oi_1 ; reset chain, sets the on-time
xrinv1 rstd rstn vdd vss sg13g2_inv_1 ; reset chain, sets the on-time
xrdly rstdd rstd vdd vss sg13g2_dlygate4sd1_1 ; about 300 ps of on-time, where the pump's switch charges cancel
xrinv2 rste rstdd vdd vss sg13g2_inv_1 ; reset chain, sets the on-time
xrinv3 rstf rste vdd vss sg13g2_inv_1 ; reset chain, sets the on-time
xrinv4 rstg rstf vdd vss sg13g2_inv_1 ; reset chain, sets the on-time
xrinv5 rsth rstg vdd vss sg13g2_inv_1 ; reset chain, sets the on-time
xrinv6 rst rsth vdd vss sg13g2_inv_1 ; reset chain, sets the on-time

* output gating
* gated from q_n, because q also carries the reset nand and its miller load moves the edge with the phase
xgu nu qun rsth vdd vss sg13g2_nor2_2 ; strong pull-up, full swing within the pulse
xgd nd qdn rsth vdd vss sg13g2_nor2_2 ; strong pull-up, full swing within the pulse

* up and upb
* an always-on pass gate stands in for one inverter, so both phases see the same stages
xiu ua nu vdd vss sg13g2_inv_1 ; matches the pass gate
xtun ub vdd nu vss sg13_lv_nmos w=0.74u l=0.13u ; matches one inv_1
xtup ub vss nu vdd sg13_lv_pmos w=1.12u l=0.13u ; matches one inv_1
xbu uc ub vdd vss sg13g2_inv_2 ; taper
xbub ud ua vdd vss sg13g2_inv_2 ; taper
xdu up uc vdd vss sg13g2_inv_4 ; about 20 fF of pump switch driver
xdub upb ud vdd vss sg13g2_inv_4 ; about 20 fF of pump switch driver

* dn and dnb
xid da nd vdd vss sg13g2_inv_1 ; matches the pass gate
xtdn db vdd nd vss sg13_lv_nmos w=0.74u l=0.13u ; matches one inv_1
xtdp db vss nd vdd sg13_lv_pmos w=1.12u l=0.13u ; matches one inv_1
xbd dc db vdd vss sg13g2_inv_2 ; taper
xbdb dd da vdd vss sg13g2_inv_2 ; taper
xdd dn dc vdd vss sg13g2_inv_4 ; about 20 fF of pump switch driver
xddb dnb dd vdd vss sg13g2_inv_4 ; about 20 fF of pump switch driver

.ends pfd
