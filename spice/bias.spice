* ----------------------------------------------------------------------------
* bias.spice : reference mirrors and preset divider
* ----------------------------------------------------------------------------
.subckt bias iref ib_cp ib_opa ib_vco ib_cml vpreset ps0 ps1 ps2 ps3 vdd vss

* ---------------------------------------------------------------- current mirrors
xm0    iref    iref      vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=2         ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 20 uA diode, long for output resistance
xm1    ib_cp   iref      vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=2         ad=1.16  as=1.16  pd=8.58  ps=8.58
xm2    ib_opa  iref      vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=2         ad=1.16  as=1.16  pd=8.58  ps=8.58
xm3    ib_vco  iref      vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=2         ad=1.16  as=1.16  pd=8.58  ps=8.58
xm4    ib_cml  iref      vss     vss  sky130_fd_pr__nfet_01v8     w=4    l=2         ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- select buffers
xi0    ps0b    ps0       vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15      ad=0.145 as=0.145 pd=1.58  ps=1.58  $ minimum select inverters, static in use
xi1    ps0b    ps0       vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58
xi2    ps1b    ps1       vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15      ad=0.145 as=0.145 pd=1.58  ps=1.58
xi3    ps1b    ps1       vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58
xi4    ps2b    ps2       vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15      ad=0.145 as=0.145 pd=1.58  ps=1.58
xi5    ps2b    ps2       vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58
xi6    ps3b    ps3       vss     vss  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15      ad=0.145 as=0.145 pd=1.58  ps=1.58
xi7    ps3b    ps3       vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- divider drivers
* Each driver is scaled with its resistor group, so every branch sees the
* same share of on-resistance and the tap ratios hold.
xi8    drv0    ps0b      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29  as=0.29  pd=2.58  ps=2.58  $ drivers scale with their resistor group so the taps hold ratio
xi9    drv0    ps0b      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58  as=0.58  pd=4.58  ps=4.58
xi10   drv1    ps1b      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 m=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
xi11   drv1    ps1b      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 m=2  ad=0.58  as=0.58  pd=4.58  ps=4.58
xi12   drv2    ps2b      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 m=4  ad=0.29  as=0.29  pd=2.58  ps=2.58
xi13   drv2    ps2b      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 m=4  ad=0.58  as=0.58  pd=4.58  ps=4.58
xi14   drv3    ps3b      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 m=8  ad=0.29  as=0.29  pd=2.58  ps=2.58
xi15   drv3    ps3b      vdd     vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15 m=8  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- divider
* Twenty equal units, five fixed to vdd and the rest switched in binary
* groups, give vpreset = (5 + sel) / 20 * vdd. Codes 11 to 15 go on up to vdd.
xr0    vpreset vdd       vss  sky130_fd_pr__res_high_po_0p35 l=190  $ 190 kohm unit, 9.5 kohm source, 47 uA at sel 5
xr1    vpreset vdd       vss  sky130_fd_pr__res_high_po_0p35 l=190
xr2    vpreset vdd       vss  sky130_fd_pr__res_high_po_0p35 l=190
xr3    vpreset vdd       vss  sky130_fd_pr__res_high_po_0p35 l=190
xr4    vpreset vdd       vss  sky130_fd_pr__res_high_po_0p35 l=190
xr5    vpreset drv0      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr6    vpreset drv1      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr7    vpreset drv1      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr8    vpreset drv2      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr9    vpreset drv2      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr10   vpreset drv2      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr11   vpreset drv2      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr12   vpreset drv3      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr13   vpreset drv3      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr14   vpreset drv3      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr15   vpreset drv3      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr16   vpreset drv3      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr17   vpreset drv3      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr18   vpreset drv3      vss  sky130_fd_pr__res_high_po_0p35 l=190
xr19   vpreset drv3      vss  sky130_fd_pr__res_high_po_0p35 l=190

* ---------------------------------------------------------------- wire loads
cw_iref    iref    vss 10f  $ 100 um from the pad ring
cw_vpreset vpreset vss 10f  $ 100 um to the pump
.ends bias
