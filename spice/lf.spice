* ----------------------------------------------------------------------------
* lf.spice : third-order passive loop filter
* ----------------------------------------------------------------------------
.subckt lf in out vss

* ---------------------------------------------------------------- zero branch
xr1  in   mid  vss sky130_fd_pr__res_high_po_1p41 l=41.34          $ 9.8 kohm
xc1  mid  vss      sky130_fd_pr__cap_mim_m3_1 w=30    l=29.7 m=45  $ 81 pF, 1.8 pF units

* ---------------------------------------------------------------- shunt and third pole
xc2  in   vss      sky130_fd_pr__cap_mim_m3_1 w=26.35 l=26.35 m=2  $ 2.8 pF
xr3  in   out  vss sky130_fd_pr__res_high_po_1p41 l=23.54          $ 5.7 kohm
xc3  out  vss      sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55      $ 0.7 pF, the varactors add 0.6 to 0.7 pF at the lock voltage
.ends lf
