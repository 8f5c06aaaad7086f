* ----------------------------------------------------------------------------
* mmd.spice : multi-modulus divider, 16 + P
* ----------------------------------------------------------------------------
.subckt mmd tp tn p0 p1 p2 p3 out ib vdd vss

* ---------------------------------------------------------------- 2/3 chain
* A word that changes after a rising edge of out and no later than N - 9
* input periods after it (2.1 ns for N = 16 at 3.4 GHz, 6.6 ns for N = 29 at
* 3.03 GHz) sets the next full cycle, from the following rising edge on.
xcml   tp  tn   mi0  mib0 l0   l0b  qp   qn   ib   vdd  vss                  div23_cml
xconv  qp  qn   mo1  c3   mo3  p0   p1   p2   p3   c1   mi0  mib0 out
+      l0  l0b  l1   l2   l3   vdd  vss                                      cml2cmos
xt1    c1  mo2  l1   c2   mo1  vdd  vss                                      div23_tspc
xt2    c2  mo3  l2   c3   mo2  vdd  vss                                      div23_tspc
xt3    c3  vdd  l3   c4   mo3  vdd  vss                                      div23_tspc
.ends mmd
