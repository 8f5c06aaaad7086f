* ----------------------------------------------------------------------------
* cml2cmos.spice : level converters and modulus word latch
* ----------------------------------------------------------------------------
.subckt cml2cmos qp qn mo1 c3 mo3 p0 p1 p2 p3 c1 mi0 mib0 out l0 l0b l1 l2 l3 vdd vss

* ---------------------------------------------------------------- CML to CMOS clock
xmc1  a   qn  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35  ad=1.74  as=1.74  pd=12.58 ps=12.58 $ lvt, fully on with the 0.8 V swing of q
xmc2  a   a   vss vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58
xmc3  b   qp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6    l=0.35  ad=1.74  as=1.74  pd=12.58 ps=12.58
xmc4  b   a   vss vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ mirror pulls b low while q is high

* ---------------------------------------------------------------- clock of the first TSPC cell
* b must carry a small gate. At ss and -40 C the lvt devices give about 40%
* of their typical current, and a 3 um inverter on b left c1 short of the
* rail, so three inverters taper up to the TSPC clock load.
xmc5  c1e b   vdd vdd sky130_fd_pr__pfet_01v8     w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1.5 um of gate on b
xmc6  c1e b   vss vss sky130_fd_pr__nfet_01v8     w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58  ps=1.58
xmc7  c1b c1e vdd vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58  $ taper of two
xmc8  c1b c1e vss vss sky130_fd_pr__nfet_01v8     w=0.75 l=0.15  ad=0.218 as=0.218 pd=2.08  ps=2.08
xmc9  c1  c1b vdd vdd sky130_fd_pr__pfet_01v8     w=3    l=0.15  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 16 um of TSPC clock gates
xmc10 c1  c1b vss vss sky130_fd_pr__nfet_01v8     w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58  ps=3.58

* ---------------------------------------------------------------- modulus return and output
* On the tank at ff the return reached the CML cell only 69 ps after the
* sample before it, so two slow inverters delay the return alone and leave
* out unchanged. The first TSPC clock's taper makes it late at ss and -40 C,
* so the mi0 inverter is sized up rather than the slow pair shortened, which
* would move the div edge that the PFD and the flop see.
xmm1 mibe mo1  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58
xmm2 mibe mo1  vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xmd1 md   mibe vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.35  ad=0.487 as=0.487 pd=3.94 ps=3.94 $ long devices, about 100 ps of return delay at tt
xmd2 md   mibe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35  ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd3 mib0 md   vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58
xmd4 mib0 md   vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xmm3 mi0  mib0 vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58 $ rail levels for a 6 um CML gate and 30 um of wire
xmm4 mi0  mib0 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15  ad=0.29  as=0.29  pd=2.58 ps=2.58
xmo1 out  mibe vdd vdd sky130_fd_pr__pfet_01v8 w=4    l=0.15  ad=1.16  as=1.16  pd=8.58 ps=8.58 $ drives pfd, bbpd and the clk_div buffer
xmo2 out  mibe vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15  ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---------------------------------------------------------------- word latch enable
* The latch is open while mo3 is high and c3 low, from 8 to 4 input periods
* before each rising edge of out. That is after the last cell has used its bit
* and before the other cells use theirs, so all four bits change together.
xme1 c3b c3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xme2 c3b c3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xme3 enb mo3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ enb low while mo3 high and c3 low
xme4 enb c3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xme5 enb mo3 e1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xme6 e1  c3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xme7 en  enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15  ad=0.435 as=0.435 pd=3.58 ps=3.58
xme8 en  enb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15  ad=0.217 as=0.217 pd=2.08 ps=2.08

* ---------------------------------------------------------------- word latch
xml0a r0  p0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26 $ dynamic store, rewritten every divider cycle
xml0b s0  enb r0  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml0c s0  en  n0  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml0d n0  p0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml0e l0  s0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml0f l0  s0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml1a r1  p1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml1b s1  enb r1  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml1c s1  en  n1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml1d n1  p1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml1e l1  s1  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml1f l1  s1  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml2a r2  p2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml2b s2  enb r2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml2c s2  en  n2  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml2d n2  p2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml2e l2  s2  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml2f l2  s2  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml3a r3  p3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml3b s3  enb r3  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml3c s3  en  n3  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml3d n3  p3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml3e l3  s3  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml3f l3  s3  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xml0g l0b l0  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xml0h l0b l0  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---------------------------------------------------------------- wire loads
cw_c1   c1   vss 2f $ 20 um to the first TSPC cell
cw_mi0  mi0  vss 3f $ 30 um back to div23_cml
cw_mib0 mib0 vss 3f $ 30 um
cw_out  out  vss 5f $ 50 um to the pfd and bbpd
.ends cml2cmos

