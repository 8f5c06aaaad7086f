fridtc vco top bench: oscillator and coil on the top level's loads
* ----------------------------------------------------------------------------
* vco_top.spice : oscillator with the whole divider and the LO loads of the top
* ----------------------------------------------------------------------------
* fridtc/benches/vco.py adds the control block, the kit's standard cells and
* the divider's mmd level; the band bits go through alterparam and the
* control voltage through alter @vctl[pwl], as in vco.spice. The tank carries
* what it carries in the analog top (spice/fridtc.spice): the whole divider,
* the LO buffer into the inv_8 loads of the outbuf bench, and the wire loads.

* ---------------------------------------------------------------- band state
.param bit0=0 bit1=0 bit2=0

* ---------------------------------------------------------------- supply and bias
vsup   vdd    0      {vdd}
vbg    nbg    0      1.2
xrbg   nbg    nsense 0   sky130_fd_pr__res_high_po_1p41 l=259.3     $ bandgap current, as in the loop deck
vsense nsense 0      0
firef  0      iref   vsense 1
vps0   ps0    0      {vdd}
vps1   ps1    0      0
vps2   ps2    0      {vdd}
vps3   ps3    0      0
xbias  iref ib_cp ib_opa ib_vco ib_cml vpreset ps0 ps1 ps2 ps3 vdd 0 bias
xlcp   ib_cp  ib_cp  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ stands for the pump's mirror
xlopa  ib_opa ib_opa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- controls
ven    en     0      {vdd}
vb0    b0     0      {bit0*vdd}
vb1    b1     0      {bit1*vdd}
vb2    b2     0      {bit2*vdd}
vctl   vset   0      pwl(0 {vdd/2} 1 {vdd/2})

* ---------------------------------------------------------------- control node
* Filter and 200 Ohm source path as in vco.spice.
xlf    vset   vctrl  0       lf
rset   vset   vctrl  200
cw_vctrl vctrl 0     10f      $ 100 um, filter to varactors

* ---------------------------------------------------------------- oscillator and coil
xvco   tp tn vctrl b0 b1 b2 en ib_vco vdd 0 vco
xcoil  tp tn 0 coil

* ---------------------------------------------------------------- divider
* Word 13 divides by 29, so the first cell swallows once each output cycle,
* as on the channels from R = 29.6 up.
vp0    p0     0      {vdd}
vp1    p1     0      0
vp2    p2     0      {vdd}
vp3    p3     0      {vdd}
xmmd   tp tn p0 p1 p2 p3 div ib_cml vdd 0 mmd
xbdiv  div    0 0 vdd vdd clk_div sky130_fd_sc_hd__buf_2
cw_div div    0      10f      $ 100 um, divider to PFD, flop and clock buffer

* ---------------------------------------------------------------- LO buffer and loads
xout   tp tn lo_p lo_n vdd 0 outbuf
xlp    lo_p   0 0 vdd vdd yp sky130_fd_sc_hd__inv_8
xln    lo_n   0 0 vdd vdd yn sky130_fd_sc_hd__inv_8
clo_p  lo_p   0      20f      $ wire to the mixer, as in the outbuf bench
clo_n  lo_n   0      20f
cw_tp  tp     0      6f       $ 60 um, tank to buffer and divider
cw_tn  tn     0      6f

* ---------------------------------------------------------------- start
ikick  tn     tp     pulse(0 1m 10p 10p 10p 100p 1)

.options klu
