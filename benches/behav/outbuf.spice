* ----------------------------------------------------------------------------
* outbuf.spice : behavioural output buffer (bench only)
* ----------------------------------------------------------------------------
.subckt outbuf tp tn lo_p lo_n vdd vss
bp lo_p vss v = 1.8 / (1 + exp(-(v(tp) - v(tn)) / 0.02))
bn lo_n vss v = 1.8 / (1 + exp((v(tp) - v(tn)) / 0.02))
.ends outbuf
