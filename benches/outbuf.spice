outbuf bench : LO duty cycle and buffer power on the oscillator tank
* ----------------------------------------------------------------------------
* outbuf.spice : LO buffer on the live tank with its output loads
* ----------------------------------------------------------------------------
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ---------------------------------------------------------------- supplies
vdd    vdd    0    {vdd}
vddo   vddo   0    {vdd}
vss    vss    0    0

* ---------------------------------------------------------------- oscillator, band 4, vctrl at mid-rail
xvco   tp tn vctrl b0 b1 b2 en ib vdd vss           vco
xcoil  tp tn vss                                    coil
iib    ib     vss  20u
vctl   ctl    0    {vdd/2}
rctl   ctl    vctrl 5.7k                            $ the filter's R3 and C3
cctl   vctrl  vss  1.4p
vhigh  high   0    {vdd}
rb0    b0     vss  1k
rb1    b1     vss  1k
rb2    b2     high 1k
ren    en     high 1k

* ---------------------------------------------------------------- buffer and its loads
xout   tp tn lo_p lo_n vddo vss                     outbuf
xlp    lo_p vss vss vdd vdd yp                      sky130_fd_sc_hd__inv_8
xln    lo_n vss vss vdd vdd yn                      sky130_fd_sc_hd__inv_8
clp    lo_p   vss  20f
cln    lo_n   vss  20f

* ---------------------------------------------------------------- run
* A 100 ps current pulse across the tank starts the oscillator. An .ic on
* tp and tn would instead put a large DC current through the coil.
ikick  tn     tp   pulse(0 1m 10p 10p 10p 100p 1)
.tran 1p 30n 15n 2p

.control
run
meas tran supply_current avg i(vddo) from=15n to=30n
meas tran supply_voltage avg v(vddo) from=15n to=30n
let power_mw = -supply_current*supply_voltage*1000
print power_mw
wrdata outbuf_lo.dat v(lo_p) v(lo_n)
rusage
.endc

.end
