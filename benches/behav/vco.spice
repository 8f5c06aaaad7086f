* ----------------------------------------------------------------------------
* vco.spice : behavioural oscillator for loop bring-up (bench only)
* ----------------------------------------------------------------------------
* Frequency is fmid + kvco * (vctrl - vmid) - band * step, from a digital
* oscillator, so the loop can be closed before the transistor cell exists.

.subckt vco tp tn vctrl b0 b1 b2 en ib vdd vss fmid=3.03e9 kvco=100e6 vmid=0.9 step=60e6 band0=4
bcntl  cntl 0 v = v(vctrl) - vmid + ({band0} - (v(b0)>0.9 ? 1 : 0) - (v(b1)>0.9 ? 2 : 0)
+                 - (v(b2)>0.9 ? 4 : 0)) * {step/kvco}
aosc   cntl dclk osc
abr    [dclk dclkn] [tp tn] tank
ainv   dclk dclkn inv
rib    ib vdd 100k
.model osc  d_osc(cntl_array=[-5 5] freq_array=[{fmid-5*kvco} {fmid+5*kvco}]
+                 duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model inv  d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model tank dac_bridge(out_low=0.4 out_high=1.4 t_rise=40e-12 t_fall=40e-12)
.ends vco
