* ----------------------------------------------------------------------------
* dtc.spice : behavioural variable-slope delay (bench only)
* ----------------------------------------------------------------------------
* A ramp charged at a rate set by the latched code; the output rises when
* the ramp crosses mid-supply, so delay = d0 + lsb * code.

.subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss d0=150e-12 lsb=1.1e-12
ain    [in c0 c1 c2 c3 c4 c5 c6 c7 c8] [din d0i d1i d2i d3i d4i d5i d6i d7i d8i] sense
aopen  din open inv
al0    d0i open zero zero q0 q0n latch
al1    d1i open zero zero q1 q1n latch
al2    d2i open zero zero q2 q2n latch
al3    d3i open zero zero q3 q3n latch
al4    d4i open zero zero q4 q4n latch
al5    d5i open zero zero q5 q5n latch
al6    d6i open zero zero q6 q6n latch
al7    d7i open zero zero q7 q7n latch
al8    d8i open zero zero q8 q8n latch
azero  zero low
aout   [q0 q1 q2 q3 q4 q5 q6 q7 q8] [k0 k1 k2 k3 k4 k5 k6 k7 k8] level
bcode  code 0 v = v(k0) + 2*v(k1) + 4*v(k2) + 8*v(k3) + 16*v(k4) + 32*v(k5)
+                 + 64*v(k6) + 128*v(k7) + 256*v(k8)
bramp  0 ramp i = v(in) > 0.9 ? 0.9e-12 / ({d0} + {lsb} * v(code)) : -v(ramp) / 1k
cramp  ramp 0 1p
rramp  ramp 0 1g
bcmp   out 0 v = 1.8 / (1 + exp(-(v(ramp) - 0.9) / 0.005))
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model inv   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model latch d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
.model low   d_pulldown
.model level dac_bridge(out_low=0 out_high=1 t_rise=1e-12 t_fall=1e-12)
.ends dtc
