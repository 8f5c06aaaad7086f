* ----------------------------------------------------------------------------
* fridtc.spice : analog top level of the fractional-N synthesizer
* ----------------------------------------------------------------------------
* Level above the leaf cells. Benches supply the leaves and the kit's
* standard cells, so nothing is included here.

.subckt fridtc vdd vss iref ref_in lo_p lo_n clk_ref clk_div bb_early
+ dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4 dtc_code5 dtc_code6 dtc_code7 dtc_code8
+ div_p0 div_p1 div_p2 div_p3 band0 band1 band2 icp_trim0 icp_trim1 icp_trim2 icp_trim3
+ bb_trim0 bb_trim1 bb_trim2 bb_trim3 bb_trim4 bb_trim5 preset_en preset_sel0 preset_sel1
+ preset_sel2 preset_sel3 cp_en vco_en

* ---------------------------------------------------------------- bias
xbias   iref ib_cp ib_opa ib_vco ib_cml vpreset
+       preset_sel0 preset_sel1 preset_sel2 preset_sel3 vdd vss                 bias

* ---------------------------------------------------------------- reference path
xdtc    ref_in ref_d dtc_code0 dtc_code1 dtc_code2 dtc_code3 dtc_code4
+       dtc_code5 dtc_code6 dtc_code7 dtc_code8 vdd vss                         dtc
xpfd    ref_d div up upb dn dnb vdd vss                                         pfd
xbbpd   ref_d div bb_early bb_trim0 bb_trim1 bb_trim2 bb_trim3 bb_trim4 bb_trim5
+       vdd vss                                                                 bbpd

* ---------------------------------------------------------------- pump and filter
xcp     up upb dn dnb cp_out vpreset preset_en cp_en
+       icp_trim0 icp_trim1 icp_trim2 icp_trim3 ib_cp ib_opa vdd vss            cp
xlf     cp_out vctrl vss                                                        lf

* ---------------------------------------------------------------- oscillator
xvco    tp tn vctrl band0 band1 band2 vco_en ib_vco vdd vss                     vco
xcoil   tp tn vss                                                               coil
xout    tp tn lo_p lo_n vdd vss                                                 outbuf

* ---------------------------------------------------------------- divider
xmmd    tp tn div_p0 div_p1 div_p2 div_p3 div ib_cml vdd vss                    mmd

* ---------------------------------------------------------------- clocks to the logic
xbref   ref_in vss vss vdd vdd clk_ref                              sky130_fd_sc_hd__buf_2
xbdiv   div    vss vss vdd vdd clk_div                              sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- wire loads
cw_ref_d   ref_d   vss 8f   $ 80 um, DTC to PFD and flop
cw_div     div     vss 10f  $ 100 um, divider to PFD, flop and clock buffer
cw_cp_out  cp_out  vss 5f   $ 50 um, pump to filter
cw_vctrl   vctrl   vss 10f  $ 100 um, filter to varactors
cw_tp      tp      vss 6f   $ 60 um, tank to buffer and divider
cw_tn      tn      vss 6f   $ 60 um, tank to buffer and divider
cw_vpreset vpreset vss 5f   $ 50 um, ladder to pump preset switch
.ends fridtc
