* ----------------------------------------------------------------------------
* mmd.spice : behavioural divider taps for loop bring-up (bench only)
* ----------------------------------------------------------------------------
* The counting itself runs in the logic's cosimulation (loop_behav.sv), which
* reaches these two global nets.

.subckt mmd tp tn p0 p1 p2 p3 out ib vdd vss
bclk   behav_vco_clk 0 v = 1.8 / (1 + exp(-(v(tp) - v(tn)) / 0.02))
rout   behav_div out 10
rib    ib vdd 100k
.ends mmd
