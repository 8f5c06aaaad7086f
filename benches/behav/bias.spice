* ----------------------------------------------------------------------------
* bias.spice : behavioural bias and preset ladder (bench only)
* ----------------------------------------------------------------------------
.subckt bias iref ib_cp ib_opa ib_vco ib_cml vpreset ps0 ps1 ps2 ps3 vdd vss
riref  iref vss 30k
rcp    ib_cp  vss 1meg
ropa   ib_opa vss 1meg
rvco   ib_vco vss 1meg
rcml   ib_cml vss 1meg
bpre   vpreset vss v = v(vdd) * (0.25 + 0.05 * ((v(ps0)>0.9 ? 1 : 0) + (v(ps1)>0.9 ? 2 : 0)
+                      + (v(ps2)>0.9 ? 4 : 0) + (v(ps3)>0.9 ? 8 : 0)))
.ends bias
