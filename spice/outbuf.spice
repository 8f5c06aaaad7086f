* ----------------------------------------------------------------------------
* outbuf.spice : tank to CMOS LO buffer with complementary outputs
* ----------------------------------------------------------------------------
.subckt outbuf tp tn lo_p lo_n vdd vss

* ---------------------------------------------------------------- input coupling
xcp   tp   gp   sky130_fd_pr__cap_mim_m3_1 w=10 l=10               $ 200 fF, about 90 % of the swing reaches the gate
xcn   tn   gn   sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrp   ap   gp   vss sky130_fd_pr__res_high_po_0p35 l=20           $ 19 kohm, bias pole far below the LO
xrn   an   gn   vss sky130_fd_pr__res_high_po_0p35 l=20

* ---------------------------------------------------------------- self-biased inverters
* Every stage keeps the same 8:3 p/n ratio so that each one switches at
* the bias point set on the first. A lower ratio in the later stages moved
* the duty by 2 to 3 % at ss and small tank swing.
xm1   ap   gp   vss vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xm2   ap   gp   vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3   an   gn   vss vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xm4   an   gn   vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- pre-drivers
xm5   bp   ap   vss vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xm6   bp   ap   vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7   bn   an   vss vss sky130_fd_pr__nfet_01v8 w=3  l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xm8   bn   an   vdd vdd sky130_fd_pr__pfet_01v8 w=8  l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---------------------------------------------------------------- cross-coupled keepers
xm9   bn   bp   vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ weak against the pre-driver, a stronger pair latches
xm10  bn   bp   vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xm11  bp   bn   vss vss sky130_fd_pr__nfet_01v8 w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
xm12  bp   bn   vdd vdd sky130_fd_pr__pfet_01v8 w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ---------------------------------------------------------------- output drivers
* The tp side passes three inversions and drives lo_n, so lo_p is in phase with tp.
xm13  lo_n bp   vss vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fan-out 2 into inv_8 and 20 fF
xm14  lo_n bp   vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm15  lo_p bn   vss vss sky130_fd_pr__nfet_01v8 w=6  l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm16  lo_p bn   vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---------------------------------------------------------------- wire loads
cw_gp   gp   vss 2f     $ 20 um
cw_gn   gn   vss 2f     $ 20 um
cw_ap   ap   vss 2f     $ 20 um
cw_an   an   vss 2f     $ 20 um
cw_bp   bp   vss 1f     $ 10 um
cw_bn   bn   vss 1f     $ 10 um
cw_lo_p lo_p vss 5f     $ 50 um
cw_lo_n lo_n vss 5f     $ 50 um
.ends outbuf
