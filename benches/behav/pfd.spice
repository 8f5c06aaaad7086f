* ----------------------------------------------------------------------------
* pfd.spice : behavioural phase-frequency detector (bench only)
* ----------------------------------------------------------------------------
.subckt pfd ref div up upb dn dnb vdd vss
ain    [ref div] [dref ddiv] sense
aup    one dref zero rst dup dupb flop
adn    one ddiv zero rst ddn ddnb flop
aand   [dup ddn] rst resetand
aone   one  high
azero  zero low
aout   [dup dupb ddn ddnb] [up upb dn dnb] drive
.model sense    adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model flop     d_dff(clk_delay=60e-12 set_delay=60e-12 reset_delay=60e-12)
.model resetand d_and(rise_delay=150e-12 fall_delay=150e-12)
.model high     d_pullup
.model low      d_pulldown
.model drive    dac_bridge(out_low=0 out_high=1.8 t_rise=30e-12 t_fall=30e-12)
.ends pfd
