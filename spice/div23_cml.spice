* ----------------------------------------------------------------------------
* div23_cml.spice : CML 2/3 cell driven by the tank
* ----------------------------------------------------------------------------
.subckt div23_cml tp tn mi mib p pb qp qn ib vdd vss

* ---------------------------------------------------------------- bias
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 20 uA bias sink
xmpm nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA into the tail diode
xmnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail reference

* ---------------------------------------------------------------- q master, d = not q and not (mo and p)
xmt1  t1 nb  vss vss sky130_fd_pr__nfet_01v8     w=2 l=0.3  m=30 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 0.6 mA, toggles to 4.2 GHz at ss
xmk1a x1 tn  t1  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, tank common mode near vdd/2
xmk1h h1 tp  t1  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58
xms1a y1 mon x1  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58 $ normal path while mo is low
xms1c g1 mop x1  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15      ad=0.87 as=0.87 pd=6.58  ps=6.58  $ or while mo is high and p low, narrow
xms1b y1 pb  g1  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15      ad=0.87 as=0.87 pd=6.58  ps=6.58
xmd1a mp qp  y1  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58 $ d = not q
xmd1b mn qn  y1  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmf1b f1 mop x1  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15      ad=0.87 as=0.87 pd=6.58  ps=6.58  $ d = 0 holds q low, narrow
xmf1a mp p   f1  vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15      ad=0.87 as=0.87 pd=6.58  ps=6.58  $ little cap on mp while p is high
xmc1a mp mn  h1  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc1b mn mp  h1  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xrq1a mp  vdd vss sky130_fd_pr__res_high_po_0p69 l=0.8  $ 0.85 kOhm, 0.5 V swing
xrq1b mn  vdd vss sky130_fd_pr__res_high_po_0p69 l=0.8

* ---------------------------------------------------------------- q slave
xmt2  t2 nb vss vss sky130_fd_pr__nfet_01v8     w=2 l=0.3  m=30 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 0.6 mA
xmk2a x2 tp t2  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmk2h h2 tn t2  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2a qn mp x2  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmd2b qp mn x2  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15      ad=2.32 as=2.32 pd=16.58 ps=16.58
xmc2a qp qn h2  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc2b qn qp h2  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xrq2a qp  vdd vss sky130_fd_pr__res_high_po_0p69 l=1.9  $ 1.4 kOhm, 0.8 V swing for the lvt converter
xrq2b qn  vdd vss sky130_fd_pr__res_high_po_0p69 l=1.976 $ 4% long, starts the toggle loop

* ---------------------------------------------------------------- mo master, d = mi and q
* mi is sampled while q is high and a swallow holds q low. On the tank, mi
* changes at least 149 ps from both samples that bound it, at every corner.
xmt3  t3 nb  vss vss sky130_fd_pr__nfet_01v8     w=2 l=0.3  m=18 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 0.36 mA
xmk3a x3 tn  t3  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xmk3h h3 tp  t3  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xms3  y3 mi  x3  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58 $ normal path while mi is high
xmd3a an qp  y3  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58 $ d = q
xmd3b ap qn  y3  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xmf3  ap mib x3  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58 $ d = 0 while mi is low
xmc3a ap an  h3  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58
xmc3b an ap  h3  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58
xrm1a ap  vdd vss sky130_fd_pr__res_high_po_0p69 l=1.3  $ 1.1 kOhm, 0.4 V swing
xrm1b an  vdd vss sky130_fd_pr__res_high_po_0p69 l=1.3

* ---------------------------------------------------------------- mo slave
* mo steers the q master, whose tail node sits near 0.5 V at ss, so the
* steering devices work in triode and a 0.4 V swing left the normal path on.
* The swing is 0.65 V, which turns the normal path off during a swallow.
xmt4  t4  nb  vss vss sky130_fd_pr__nfet_01v8     w=2 l=0.3  m=18 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 0.36 mA
xmk4a x4  tp  t4  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xmk4h h4  tn  t4  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd4a mon ap  x4  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xmd4b mop an  x4  vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15      ad=1.74 as=1.74 pd=12.58 ps=12.58
xmc4a mop mon h4  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58
xmc4b mon mop h4  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15      ad=1.16 as=1.16 pd=8.58  ps=8.58
xrm2a mop vdd vss sky130_fd_pr__res_high_po_0p69 l=2.7 $ 1.8 kOhm, 0.65 V swing
xrm2b mon vdd vss sky130_fd_pr__res_high_po_0p69 l=2.7

* ---------------------------------------------------------------- wire loads
cw_qp  qp  vss 3f $ 30 um to cml2cmos
cw_qn  qn  vss 3f $ 30 um
cw_tp  tp  vss 2f $ 20 um from the tank tap
cw_tn  tn  vss 2f $ 20 um
.ends div23_cml

