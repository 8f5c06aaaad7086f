* ----------------------------------------------------------------------------
* bbpd.spice : bang-bang arbiter with skew trim and retiming
* ----------------------------------------------------------------------------
.subckt bbpd ref_d div early t0 t1 t2 t3 t4 t5 vdd vss

* ---------------------------------------------------------------- input branches
xma1 ckb  ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=14   l=0.15  ad=4.06  as=4.06  pd=28.58 ps=28.58 $ sets the trim step, below 0.5 ps at ff
xma2 ckb  ref_d vss vss sky130_fd_pr__nfet_01v8 w=7    l=0.15  ad=2.03  as=2.03  pd=14.58 ps=14.58
xmb1 cks  ckb   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ restores the edge after the trim
xmb2 cks  ckb   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmd1 divb div   vdd vdd sky130_fd_pr__pfet_01v8 w=14   l=0.15  ad=4.06  as=4.06  pd=28.58 ps=28.58 $ copy of the reference branch
xmd2 divb div   vss vss sky130_fd_pr__nfet_01v8 w=7    l=0.15  ad=2.03  as=2.03  pd=14.58 ps=14.58
xmd3 dd   divb  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd4 dd   divb  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr1 ckr  ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ retiming clock, ref_d falling
xmr2 ckr  ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42
xmx1 ckx  div   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ dummy, equal input load on div
xmx2 ckx  div   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------- skew trim
xms0 ckb  t0  c0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42 $ binary units of switch and gate cap
xmc0 vss  c0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xms1 ckb  t1  c1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc1 vss  c1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2 ckb  t2  c2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc2 vss  c2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42
xms3 ckb  t3  c3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc3 vss  c3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8  ad=0.122 as=0.122 pd=1.42 ps=1.42
xms4 ckb  t4  c4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc4 vss  c4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms5 ckb  t5  c5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc5 vss  c5  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- trim replica on the divider branch
* The divider branch carries a copy of the trim array fixed at code 15, so the
* branches track over corners. Seventeen codes short of mid-range put the
* middle of the trim about 2 ps late at tt: on the chip's drivers the pump's
* lock point sits 2 to 6 ps late at the channel's lock voltage, and later
* still towards the bottom of the control range.
xns0 divb vdd e0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc0 vss  e0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42
xns1 divb vdd e1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc1 vss  e1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42
xns2 divb vdd e2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc2 vss  e2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42
xns3 divb vdd e3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8  ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc3 vss  e3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8  ad=0.122 as=0.122 pd=1.42 ps=1.42
xns4 divb vss e4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc4 vss  e4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xns5 divb vss e5  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc5 vss  e5  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- edge capture
* Both edges clock equal flops, so the decision does not rest on a setup
* time that moves with the corner. The captured levels stay high until both
* edges have come, whatever the divider's high time.
xfa  cks  vdd rstb vss vss vdd vdd qa   sky130_fd_sc_hd__dfrtp_1
xfb  dd   vdd rstb vss vss vdd vdd qb   sky130_fd_sc_hd__dfrtp_1
xr0  qa   qb   vss vss vdd vdd s0       sky130_fd_sc_hd__nand2_1
xr1  s0        vss vss vdd vdd s1       sky130_fd_sc_hd__inv_1
xr2  s1        vss vss vdd vdd s2       sky130_fd_sc_hd__inv_1
xr3  s2        vss vss vdd vdd s3       sky130_fd_sc_hd__inv_1
xr4  s3        vss vss vdd vdd s4       sky130_fd_sc_hd__inv_1
xr5  s4        vss vss vdd vdd s5       sky130_fd_sc_hd__inv_1
xr6  s5        vss vss vdd vdd s6       sky130_fd_sc_hd__inv_1
xr7  s6        vss vss vdd vdd s7       sky130_fd_sc_hd__inv_1
xr8  s7        vss vss vdd vdd s8       sky130_fd_sc_hd__inv_1
xr9  s8        vss vss vdd vdd s9       sky130_fd_sc_hd__inv_1
xr10 s9        vss vss vdd vdd rstb     sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- arbiter
xga  qa   gb   vss vss vdd vdd ga       sky130_fd_sc_hd__nand2_1
xgb  qb   ga   vss vss vdd vdd gb       sky130_fd_sc_hd__nand2_1
xia  ga        vss vss vdd vdd na       sky130_fd_sc_hd__inv_1
xib  gb        vss vss vdd vdd nb       sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- sampling and retiming
* The arbiter is read nine inverters after both edges have come. An arbiter
* read early still holds its rest state for close edges, which counts them
* as reference first and moves the threshold by several ps.
xfs  s9   nb     vss vss vdd vdd sample sky130_fd_sc_hd__dfxtp_1
xfr  ckr  sample vss vss vdd vdd early  sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- wire loads
cw_ckb  ckb  vss 2f $ 20 um trim bus
cw_divb divb vss 2f $ 20 um replica bus
cw_cks  cks  vss 1f $ 10 um
cw_dd   dd   vss 1f $ 10 um
.ends bbpd
