* ----------------------------------------------------------------------------
* bbpd.spice : behavioural bang-bang flop (bench only)
* ----------------------------------------------------------------------------
.subckt bbpd ref_d div early t0 t1 t2 t3 t4 vdd vss
ain    [ref_d div] [dref ddiv] sense
arefn  dref drefn inv
asamp  ddiv dref  zero zero sample sampn flop
aret   sample drefn zero zero dearly dearlyn flop
azero  zero low
aout   [dearly] [early] drive
.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model inv   d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model flop  d_dff(clk_delay=100e-12 set_delay=100e-12 reset_delay=100e-12)
.model low   d_pulldown
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=50e-12 t_fall=50e-12)
.ends bbpd
