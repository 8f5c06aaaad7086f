* ----------------------------------------------------------------------------
* vco.spice : complementary LC oscillator core with band bank
* ----------------------------------------------------------------------------
* Band code b2..b0 = 0 gives the highest frequency. Every set bit adds binary
* MIM capacitance across the tank. vctrl rising raises the frequency.

.subckt vco tp tn vctrl b0 b1 b2 en ib vdd vss

* ---------------------------------------------------------------- tail bias
xmpd  ib   ib   vdd  vdd  sky130_fd_pr__pfet_01v8     w=4    l=1    nf=2  ad=0.58  as=1.16  pd=4.58  ps=9.16   $ diode for the 20 uA sink
xmen  ib   en   vdd  vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ en low pulls the mirror off
xmpm  nb   ib   vdd  vdd  sky130_fd_pr__pfet_01v8     w=16   l=1    nf=8  ad=2.32  as=2.90  pd=18.3  ps=22.9   $ 80 uA into the nmos diode, so nb settles in about 3 ns
xmnd  nb   nb   vss  vss  sky130_fd_pr__nfet_01v8     w=8    l=0.5  nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.7
xmt   s    nb   vss  vss  sky130_fd_pr__nfet_01v8     w=300  l=0.5  nf=75 ad=42.9  as=45.2  pd=317   ps=335    $ x37.5 of the diode, 3 mA tail
xcnb  nb   vss  sky130_fd_pr__cap_mim_m3_1            w=20   l=20                                               $ holds nb against tank ripple through the tail Cgd

* ---------------------------------------------------------------- cross-coupled pairs
* The nmos pair is lvt to keep the tail out of triode at ss, 1.71 V, 125 C.
xmn1  tp   tn   s    vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=0.15 nf=16 ad=4.64  as=5.22  pd=36.6  ps=41.2
xmn2  tn   tp   s    vss  sky130_fd_pr__nfet_01v8_lvt w=32   l=0.15 nf=16 ad=4.64  as=5.22  pd=36.6  ps=41.2
xmp1  tp   tn   vdd  vdd  sky130_fd_pr__pfet_01v8     w=64   l=0.15 nf=32 ad=9.28  as=9.86  pd=73.3  ps=77.9   $ sets the tank common mode near 0.9 V
xmp2  tn   tp   vdd  vdd  sky130_fd_pr__pfet_01v8     w=64   l=0.15 nf=32 ad=9.28  as=9.86  pd=73.3  ps=77.9

* ---------------------------------------------------------------- fixed tank capacitance
xcf   tp   tn   sky130_fd_pr__cap_mim_m3_1            w=21.0 l=21.0                                             $ puts band 3 mid-rail at 3.03 GHz
cw_tp tp   vss  10f                                                                                             $ 100 um tank bus
cw_tn tn   vss  10f                                                                                             $ 100 um tank bus

* ---------------------------------------------------------------- varactors
* The gates are AC coupled and biased near 0.94 vdd, so the C-V step of the
* inversion-mode varactor lands at mid-rail vctrl instead of near 0.4 V.
* The tank's swing through the varactor moves each gate's mean, and a control
* step first divides across the coupling capacitor, so every gate settles
* through rg and the divider's source resistance (about 2.2 pF each). These
* are kept low enough for that to end within one reference cycle.
xcc1  tp   g1   sky130_fd_pr__cap_mim_m3_1            w=30   l=30
xcc2  tn   g2   sky130_fd_pr__cap_mim_m3_1            w=30   l=30
xrg1  g1   vb   vss  sky130_fd_pr__res_high_po_0p35   l=1.08                                                    $ 1 kOhm, 3.3 ns with the gate; 28 kOhm left 1 MHz of drift after 200 ns
xrg2  g2   vb   vss  sky130_fd_pr__res_high_po_0p35   l=1.08
xrt   vdd  vb   vss  sky130_fd_pr__res_high_po_1p41   l=1.39 m=2                                                $ 0.28 kOhm source with xrb, 0.33 mA
xrb   vb   vss  vss  sky130_fd_pr__res_high_po_1p41   l=21
xcvb  vb   vss  sky130_fd_pr__cap_mim_m3_1            w=40   l=40                                               $ 3.2 pF, filters vdd and takes both gates' common-mode kick
xmv1  vctrl g1  vctrl vss sky130_fd_pr__nfet_01v8     w=80   l=0.5  nf=20 ad=11.6  as=12.8  pd=85.8  ps=94.4   $ about 110 MHz/V at mid-rail
xmv2  vctrl g2  vctrl vss sky130_fd_pr__nfet_01v8     w=80   l=0.5  nf=20 ad=11.6  as=12.8  pd=85.8  ps=94.4

* ---------------------------------------------------------------- band bank
* Switches use l=0.25 because at l=0.15, ff and -40 C, a wide nfet with
* vgs=vdd and vds=0 defeats the first Newton pass of the operating point.
* Off switches are held at vdd through the resistors to keep them off
* under the full tank swing. The swing moves the mean of each switch node
* through its junctions, which then settles through its resistor, so the
* resistors are 20 kOhm: 93 kOhm left a 60 kHz drift with a 50 ns time
* constant after start-up at tt. The bank's plates are sized so that band 7
* reaches 2.96 GHz at 0.4 V on the low supply at ff (cap low) and runs R =
* 29.6 at the band search's preset with counts to spare; band 0, the top
* end, has every bank switch off and keeps its frequency.
xcb0p tp   a0   sky130_fd_pr__cap_mim_m3_1            w=7.86  l=7.86                                              $ about 1.7 % step
xcb0n tn   c0   sky130_fd_pr__cap_mim_m3_1            w=7.86  l=7.86
xms0  a0   b0   c0   vss  sky130_fd_pr__nfet_01v8     w=12   l=0.25 nf=2  ad=1.74  as=3.48  pd=12.6  ps=25.2  m=3
xmi0n k0   b0   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmi0p k0   b0   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xra0  a0   k0   vss  sky130_fd_pr__res_high_po_0p35   l=21.5
xrc0  c0   k0   vss  sky130_fd_pr__res_high_po_0p35   l=21.5

xcb1p tp   a1   sky130_fd_pr__cap_mim_m3_1            w=11.12 l=11.12
xcb1n tn   c1   sky130_fd_pr__cap_mim_m3_1            w=11.12 l=11.12
xms1  a1   b1   c1   vss  sky130_fd_pr__nfet_01v8     w=12   l=0.25 nf=2  ad=1.74  as=3.48  pd=12.6  ps=25.2  m=6
xmi1n k1   b1   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmi1p k1   b1   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xra1  a1   k1   vss  sky130_fd_pr__res_high_po_0p35   l=21.5
xrc1  c1   k1   vss  sky130_fd_pr__res_high_po_0p35   l=21.5

xcb2p tp   a2   sky130_fd_pr__cap_mim_m3_1            w=15.72 l=15.72
xcb2n tn   c2   sky130_fd_pr__cap_mim_m3_1            w=15.72 l=15.72
xms2  a2   b2   c2   vss  sky130_fd_pr__nfet_01v8     w=12   l=0.25 nf=2  ad=1.74  as=3.48  pd=12.6  ps=25.2  m=12
xmi2n k2   b2   vss  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 nf=1  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmi2p k2   b2   vdd  vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 nf=1  ad=0.244 as=0.244 pd=2.26  ps=2.26
xra2  a2   k2   vss  sky130_fd_pr__res_high_po_0p35   l=21.5
xrc2  c2   k2   vss  sky130_fd_pr__res_high_po_0p35   l=21.5

.ends vco
