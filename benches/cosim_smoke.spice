fridtc loop logic through its d_cosim bridges
* ----------------------------------------------------------------------------
* cosim_smoke.spice : loop logic in ngspice at R = 30.3
* ----------------------------------------------------------------------------
* header.spice (corner, kit cells) and logic.spice (deck_lines) are written
* into the run folder by python3 -m fridtc.cosim.
.include header.spice
.include logic.spice

* ---------------------------------------------------------------- supplies
vdd       vdd      0        {vdd}
vss       vss      0        0

* ---------------------------------------------------------------- stimulus
* clk_div trails clk_ref by 0.5 ns as in lock
vref      ref_src  0        pulse(0 {vdd} 2n   100p 100p 4.9n 10n)
vdiv      div_src  0        pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
vrst      rst_src  0        pwl(0 0 7n 0 7.1n {vdd})
vbb       bb_src   0        0
rref      ref_src  clk_ref  50
rdiv      div_src  clk_div  50
rrst      rst_src  rst_n    50
rbb       bb_src   bb_early 50
rstep     bb_src   frac_step 50

* ---------------------------------------------------------------- next stage
* one kit inverter input on every code and divider bit
xload_c8  dtc_code8 vss vss vdd vdd load_c8 sky130_fd_sc_hd__inv_1
xload_c7  dtc_code7 vss vss vdd vdd load_c7 sky130_fd_sc_hd__inv_1
xload_c6  dtc_code6 vss vss vdd vdd load_c6 sky130_fd_sc_hd__inv_1
xload_c5  dtc_code5 vss vss vdd vdd load_c5 sky130_fd_sc_hd__inv_1
xload_c4  dtc_code4 vss vss vdd vdd load_c4 sky130_fd_sc_hd__inv_1
xload_c3  dtc_code3 vss vss vdd vdd load_c3 sky130_fd_sc_hd__inv_1
xload_c2  dtc_code2 vss vss vdd vdd load_c2 sky130_fd_sc_hd__inv_1
xload_c1  dtc_code1 vss vss vdd vdd load_c1 sky130_fd_sc_hd__inv_1
xload_c0  dtc_code0 vss vss vdd vdd load_c0 sky130_fd_sc_hd__inv_1
xload_p3  div_p3    vss vss vdd vdd load_p3 sky130_fd_sc_hd__inv_1
xload_p2  div_p2    vss vss vdd vdd load_p2 sky130_fd_sc_hd__inv_1
xload_p1  div_p1    vss vss vdd vdd load_p1 sky130_fd_sc_hd__inv_1
xload_p0  div_p0    vss vss vdd vdd load_p0 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- run
.control
* XSPICE drops trtol to 1 whenever an A device is present, which only adds
* steps here. xtrtol puts back the default.
set xtrtol=7
tran 1n 230n
wrdata smoke.dat v(rst_n) v(clk_div) v(div_p3) v(div_p2) v(div_p1) v(div_p0)
+ v(dtc_code8) v(dtc_code7) v(dtc_code6) v(dtc_code5) v(dtc_code4)
+ v(dtc_code3) v(dtc_code2) v(dtc_code1) v(dtc_code0)
.endc
.end
