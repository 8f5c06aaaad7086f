* ----------------------------------------------------------------------------
* cp.spice : behavioural charge pump (bench only)
* ----------------------------------------------------------------------------
.subckt cp up upb dn dnb out vpreset preset_en cp_en t0 t1 t2 t3 ib ibo vdd vss icp=200e-6
bpump  vdd out i = {icp} * (0.6 + 0.05 * ((v(t0)>0.9 ? 1 : 0) + (v(t1)>0.9 ? 2 : 0)
+                  + (v(t2)>0.9 ? 4 : 0) + (v(t3)>0.9 ? 8 : 0))) * (v(cp_en)>0.9 ? 1 : 0)
+                  * (v(up) - v(dn)) / 1.8
rib    ib  vdd 100k
ribo   ibo vdd 100k
.ends cp
