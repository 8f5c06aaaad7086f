fridtc vco bench: oscillator and coil on the tank's own loads
* ----------------------------------------------------------------------------
* vco.spice : oscillator with the divider, buffer and bias of the top level
* ----------------------------------------------------------------------------
* fridtc/benches/vco.py and fridtc/tuning.py add the control block: the band
* bits through alterparam and the control voltage through alter @vctl[pwl].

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
* The loop filter hangs on vctrl as in the top level, because its C3 sets the
* node's impedance at the tank's second harmonic, which the varactors drive:
* an ideal control source read the loop deck's oscillator 100 ppm slow. The
* 200 Ohm source path lets a control step settle in 0.4 ns, not through R3.
xlf    vset   vctrl  0       lf
rset   vset   vctrl  200
cw_vctrl vctrl 0     10f      $ 100 um, filter to varactors

* ---------------------------------------------------------------- oscillator and coil
xvco   tp tn vctrl b0 b1 b2 en ib_vco vdd 0 vco
xcoil  tp tn 0 coil

* ---------------------------------------------------------------- tank loads
* The first divider cell divides by two with its swallow input low, and the
* buffer drives the loop deck's wire and the input of its inv_8 load.
vmi    mi0    0      0
vmib   mib0   0      {vdd}
vl0    l0     0      0
vl0b   l0b    0      {vdd}
xcml   tp tn mi0 mib0 l0 l0b qp qn ib_cml vdd 0 div23_cml
xout   tp tn lo_p lo_n vdd 0 outbuf
clo_p  lo_p   0      30f      $ 20 fF wire and 10 fF of inv_8 input
clo_n  lo_n   0      30f
cw_tp  tp     0      6f       $ 60 um, tank to buffer and divider
cw_tn  tn     0      6f

* ---------------------------------------------------------------- start
* A 100 ps current pulse across the tank starts the oscillator. An .ic on
* tp and tn would instead put a large DC current through the coil.
ikick  tn     tp     pulse(0 1m 10p 10p 10p 100p 1)

.options klu
