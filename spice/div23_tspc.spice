* ----------------------------------------------------------------------------
* div23_tspc.spice : TSPC 2/3 cell of the divider chain
* ----------------------------------------------------------------------------
.subckt div23_tspc ck mi p q mo vdd vss

* ---------------------------------------------------------------- q flop, holds q high for a swallow
xmq1  a1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage 1: x = not (qb or ms and p)
xmq2  a2 ms a1  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq3  a2 p  a1  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmq4  x  ck a2  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ next to x, so no charge sharing while ck is high
xmq5  x  qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmq6  x  ms a3  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq7  a3 p  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq8  y  ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage 2, precharged while ck is low
xmq9  y  x  a4  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq10 a4 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq11 qb y  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stage 3, qb = x at the rising edge
xmq12 qb y  a5  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq13 a5 ck vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- modulus flop
xmm1  b1 mib vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58 $ stage 1: u = mi and not q
xmm2  b2 q   b1  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmm3  u  ck  b2  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15  ad=0.87 as=0.87 pd=6.58 ps=6.58
xmm4  u  mib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm5  u  q   vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm6  v  ck  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm7  v  u   b3  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm8  b3 ck  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm9  mx v   vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm10 mx v   b4  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm11 b4 ck  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- buffers
xmi1  q   qb  vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15  ad=0.87  as=0.87  pd=6.58 ps=6.58 $ drives the next cell clock
xmi2  q   qb  vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
xmi3  mib mi  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58
xmi4  mib mi  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xmi5  mob mx  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ two stages hold ms past the clock edge
xmi6  mob mx  vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xmi7  mo  mob vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ mo out, load independent of p
xmi8  mo  mob vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xmi9  ms  mob vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ mo for the own q flop
xmi10 ms  mob vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58

* ---------------------------------------------------------------- wire loads
cw_q   q   vss 2f $ 20 um to the next cell
cw_mo  mo  vss 2f $ 20 um back to the previous cell
.ends div23_tspc

