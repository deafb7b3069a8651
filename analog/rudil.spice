.subckt rudil vdd vss ref en preset band0 band1 band2 band3 icp0 icp1
+ trim0 trim1 trim2 trim3 trim4 trim5 chop clk_out clk_outb clk_ref100 clk_fb100 vlow vhigh hi vtune

* bias
xbias vdd vss en nbias_vco nbias_ilfd vinj nbias_c2c iref_cp bias

* oscillator and divide-by-3
xvco vdd vss vco_p vco_n vtune band0 band1 band2 band3 nbias_vco en vco
xilfd vdd vss vco_p vco_n ilfd_p ilfd_n vtune band0 band1 band2 band3 nbias_ilfd vinj en ilfd

* output path
xc2c vdd vss ilfd_p ilfd_n clk2g clk2gb en c2c
xdcc vdd vss clk2g clk_out clk_outb trim0 trim1 trim2 trim3 trim4 trim5 en dcc
xdcomp vdd vss clk_out clk_ref100 chop hi dcomp

* feedback divider
xdiv2 vdd vss clk2g clk1g clk1gb div2
xdiv5 vdd vss clk1g fb_divider div5
* the detector's delay grows by about a third of its input edge time, so fb is driven by
* the same kit buffer as the reference and both carry the same wire
xfbbuf fb fb_divider vdd vss sg13g2_buf_2 ; matches the reference's driver

* detector, pump and filter
xpfd vdd vss ref fb preset up upb dn dnb pfd
xcp vdd vss up upb dn dnb vtune iref_cp icp0 icp1 en cp
xlpf vdd vss vtune preset vtap_lo vtap_hi lpf
xvwin vdd vss vtune vtap_lo vtap_hi vlow vhigh en vwin

* logic clocks
xdivref vdd vss ref clk_ref100 clk_ref100b div2
xdivfb vdd vss fb clk_fb100 clk_fb100b div2

* wire estimates
cwire_vtune vtune vss 30f
cwire_ref ref vss 10f
cwire_vco_p vco_p vss 15f
cwire_vco_n vco_n vss 15f
cwire_clk2g clk2g vss 20f
cwire_fb fb vss 10f
.ends rudil
