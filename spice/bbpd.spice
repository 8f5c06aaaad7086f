* ----------------------------------------------------------------------------
* bbpd.spice : bang-bang flop with skew trim and retiming
* ----------------------------------------------------------------------------
.subckt bbpd ref_d div early t0 t1 t2 t3 t4 vdd vss

* ---------------------------------------------------------------- clock branches
xma1 ckb  ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ drives the trim load
xma2 ckb  ref_d vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmb1 cks  ckb   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ sampling clock
xmb2 cks  ckb   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmr1 ckr  ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26  ps=2.26  $ retiming clock, ref_d falling
xmr2 ckr  ref_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42  ps=1.42

* ---------------------------------------------------------------- data branch
xmd1 divb div   vdd vdd sky130_fd_pr__pfet_01v8 w=8    l=0.15  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ same stages as the clock branch
xmd2 divb div   vss vss sky130_fd_pr__nfet_01v8 w=4    l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
xmd3 dd   divb  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xmd4 dd   divb  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- skew trim
xms0 ckb  t0  c0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42 $ binary, 0.53 ps a step at tt
xmc0 vss  c0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.122 as=0.122 pd=1.42 ps=1.42 $ gate cap, loads ckb while its switch is on
xms1 ckb  t1  c1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc1 vss  c1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2  ad=0.122 as=0.122 pd=1.42 ps=1.42
xms2 ckb  t2  c2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc2 vss  c2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4  ad=0.122 as=0.122 pd=1.42 ps=1.42
xms3 ckb  t3  c3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc3 vss  c3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8  ad=0.122 as=0.122 pd=1.42 ps=1.42
xms4 ckb  t4  c4  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc4 vss  c4  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- flops
xfs  cks  dd     vss vss vdd vdd sample sky130_fd_sc_hd__dfxtp_1
xfr  ckr  sample vss vss vdd vdd early  sky130_fd_sc_hd__dfxtp_1

* ---------------------------------------------------------------- wire loads
cw_ckb  ckb  vss 2f $ 20 um trim bus
cw_cks  cks  vss 1f $ 10 um
.ends bbpd
