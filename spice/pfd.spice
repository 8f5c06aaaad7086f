* ----------------------------------------------------------------------------
* pfd.spice : tri-state phase-frequency detector on kit flops
* ----------------------------------------------------------------------------
.subckt pfd ref div up upb dn dnb vdd vss

* ---------------------------------------------------------------- flops
xfu  ref  vdd  rstb vss vss vdd vdd qu  sky130_fd_sc_hd__dfrtp_1
xfd  div  vdd  rstb vss vss vdd vdd qd  sky130_fd_sc_hd__dfrtp_1

* ---------------------------------------------------------------- reset
* Two inverters after the NAND are the shortest chain that resets both
* flops at every corner. Without them the reset pulse ends too early and
* the flops stay set.
xr0  qu   qd   vss  vss vdd vdd rsn     sky130_fd_sc_hd__nand2_1
xr1  rsn  vss  vss  vdd vdd rsd         sky130_fd_sc_hd__inv_1
xr2  rsd  vss  vss  vdd vdd rstb        sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- up drivers
* The pass gate stands in for one inverter so that both phases switch
* together. Its wide pmos matches rise to fall, which holds the pump's
* lock point within a few ps of zero skew at every corner.
xu0  qu   vss  vss  vdd vdd qua         sky130_fd_sc_hd__inv_2
xu1n  qux  qua  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ x4 pre-driver into the x8 output stage
xu1p  qux  qua  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xu2  qua  vdd  quy  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ pass gate matched to the inverter delay, sets the lock point near zero
xu3  qua  vss  quy  vdd sky130_fd_pr__pfet_01v8 w=3.95 l=0.15 ad=1.146 as=1.146 pd=8.48 ps=8.48
xu4n  upb  qux  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ drives the 40 fF switch gate
xu4p  upb  qux  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
xu5n  up   quy  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xu5p  up   quy  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18

* ---------------------------------------------------------------- down drivers
xd0  qd   vss  vss  vdd vdd qda         sky130_fd_sc_hd__inv_2
xd1n  qdx  qda  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=4 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xd1p  qdx  qda  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 m=4 ad=0.232 as=0.232 pd=2.18 ps=2.18
xd2  qda  vdd  qdy  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78  $ same pass gate on the down path
xd3  qda  vss  qdy  vdd sky130_fd_pr__pfet_01v8 w=3.95 l=0.15 ad=1.146 as=1.146 pd=8.48 ps=8.48
xd4n  dnb  qdx  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xd4p  dnb  qdx  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18
xd5n  dn   qdy  vss  vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xd5p  dn   qdy  vdd  vdd sky130_fd_pr__pfet_01v8 w=0.8  l=0.15 m=8 ad=0.232 as=0.232 pd=2.18 ps=2.18

* ---------------------------------------------------------------- wire loads
cw_rstb  rstb  vss 2f   $ 20 um between the flops
cw_up    up    vss 4f   $ 40 um to the pump
cw_upb   upb   vss 4f   $ 40 um
cw_dn    dn    vss 4f   $ 40 um
cw_dnb   dnb   vss 4f   $ 40 um
.ends pfd
