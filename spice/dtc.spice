* ----------------------------------------------------------------------------
* dtc.spice : 9-bit variable-slope RC delay with code latch
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- unit cell
* ngspice hands an instance's m down only into calls that carry an m of their own, so each kit
* call below has m=1, which ngspice multiplies by the instance's m. mult={m} divides the kit's
* single mismatch draw by sqrt(m), so an instance of m units has the spread of m separate units.
* m is not declared on the .subckt line, because signoff's LVS then reads one wide unit in
* place of m units. Wire loads come from the extraction of the drawn cell (layout/dtc.py).
.subckt dtc_unit ramp gate clear vss
xcap     ramp    bottom  sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1   mult={m}                                  $ 5.4 fF at tt, 0.79x at ff against 0.75x for 1 um
xsw      bottom  gate    vss  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 m=1   mult={m}  ad=0.29   as=0.58   pd=2.58   ps=5.16  $ 2.2 ps with the unit cap; two fingers on one drain as drawn
xclr     bottom  clear   vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1   mult={m}  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
.ends dtc_unit

.subckt dtc in out c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd vss

* ---------------------------------------------------------------- clocks
* clear reaches 10% of vdd about 180 ps after inb falls (tt), as it drives the clear devices
* of all 1023 units. Off units follow the first part of the ramp, which lowers the INL bow:
* 0.61 ps at tt, against 0.99 ps with xm1 and xm2 twice as wide.
xm1   clear    in      vss  vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15                   ad=2.32   as=2.32   pd=16.58  ps=16.58  $ bottom plates held at vss while in is low
xm2   clear    in      vdd  vdd  sky130_fd_pr__pfet_01v8 w=16    l=0.15                   ad=4.64   as=4.64   pd=32.58  ps=32.58
xm3   early    in      vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15                   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ three stages, so the ramp starts while clear falls
xm4   early    in      vdd  vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15                   ad=0.58   as=0.58   pd=4.58   ps=4.58
xm5   late     early   vss  vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15                   ad=0.58   as=0.58   pd=4.58   ps=4.58
xm6   late     early   vdd  vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15                   ad=1.16   as=1.16   pd=8.58   ps=8.58
xm7   inb      late    vss  vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15                   ad=2.32   as=2.32   pd=16.58  ps=16.58
xm8   inb      late    vdd  vdd  sky130_fd_pr__pfet_01v8 w=16    l=0.15                   ad=4.64   as=4.64   pd=32.58  ps=32.58
xm9   latchb   in      vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15                   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ own buffer keeps code-dependent latch load off in and inb
xm10  latchb   in      vdd  vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15                   ad=0.58   as=0.58   pd=4.58   ps=4.58
xm11  latch    latchb  vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15                   ad=0.29   as=0.29   pd=2.58   ps=2.58
xm12  latch    latchb  vdd  vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15                   ad=0.58   as=0.58   pd=4.58   ps=4.58

* ---------------------------------------------------------------- ramp
xm13  drive    inb     vdd  vdd  sky130_fd_pr__pfet_01v8 w=30    l=0.15                   ad=8.7    as=8.7    pd=60.58  ps=60.58  $ 60 um gave the same ff to tt range ratio
xm14  ramp     inb     vss  vss  sky130_fd_pr__nfet_01v8 w=30    l=0.15                   ad=8.7    as=8.7    pd=60.58  ps=60.58  $ 27 ohm into 5.6 pF, settled to 0.1% in 1.1 ns
xr1   drive    ramp    vss  sky130_fd_pr__res_high_po_5p73 l=7.2                                             $ 481 ohm at tt; 411 ps at ff on the extraction, 14% over 360 ps

* ---------------------------------------------------------------- comparator and output
xm15  cmp      ramp    vss  vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15                   ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide against its load, to cut the slope-dependent delay
xm16  cmp      ramp    vdd  vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15                   ad=2.32   as=2.32   pd=16.58  ps=16.58
xm17  out      cmp     vss  vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15                   ad=0.87   as=0.87   pd=6.58   ps=6.58   $ 1.5 x the divider's output stage for the 8 fF of drawn out wire, so ref_d
xm18  out      cmp     vdd  vdd  sky130_fd_pr__pfet_01v8 w=6     l=0.15                   ad=1.74   as=1.74   pd=12.58  ps=12.58  $ and div reach the PFD and flop with one edge shape (lock point +6.2 ps at tt)

* ---------------------------------------------------------------- code latch and bank
* Bit k is 2^k unit cells, so its off-state load is that of 2^k units. Clock devices sit next
* to store so a code change while in is high cannot share charge onto it.

xm19  up0      c0      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm20  store0   latch   up0  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm21  store0   latchb  dn0  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm22  dn0      c0      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm23  gate0    store0  vss  vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15                   ad=1.949  as=1.949  pd=14.02  ps=14.02   $ each gate track runs through every cell, 1.0 to 1.2 pF
xm24  gate0    store0  vdd  vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46   $ with its neighbours; pull-up of bit 8's, settled before the ramp at ss
xbit0 ramp     gate0   clear vss  dtc_unit m=1

xm27  up1      c1      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm28  store1   latch   up1  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm29  store1   latchb  dn1  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm30  dn1      c1      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm31  gate1    store1  vss  vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15                   ad=1.949  as=1.949  pd=14.02  ps=14.02
xm32  gate1    store1  vdd  vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46
xbit1 ramp     gate1   clear vss  dtc_unit m=2

xm35  up2      c2      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm36  store2   latch   up2  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm37  store2   latchb  dn2  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm38  dn2      c2      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm39  gate2    store2  vss  vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15                   ad=1.949  as=1.949  pd=14.02  ps=14.02
xm40  gate2    store2  vdd  vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46
xbit2 ramp     gate2   clear vss  dtc_unit m=4

xm43  up3      c3      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm44  store3   latch   up3  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm45  store3   latchb  dn3  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm46  dn3      c3      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm47  gate3    store3  vss  vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15                   ad=1.949  as=1.949  pd=14.02  ps=14.02
xm48  gate3    store3  vdd  vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46
xbit3 ramp     gate3   clear vss  dtc_unit m=8

xm51  up4      c4      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm52  store4   latch   up4  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm53  store4   latchb  dn4  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm54  dn4      c4      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm55  gate4    store4  vss  vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15                   ad=1.949  as=1.949  pd=14.02  ps=14.02
xm56  gate4    store4  vdd  vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46
xbit4 ramp     gate4   clear vss  dtc_unit m=16

xm59  up5      c5      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm60  store5   latch   up5  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm61  store5   latchb  dn5  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm62  dn5      c5      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm63  gate5    store5  vss  vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15                   ad=1.949  as=1.949  pd=14.02  ps=14.02
xm64  gate5    store5  vdd  vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46
xbit5 ramp     gate5   clear vss  dtc_unit m=32

xm67  up6      c6      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm68  store6   latch   up6  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm69  store6   latchb  dn6  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm70  dn6      c6      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm71  gate6    store6  vss  vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.15                   ad=1.949  as=1.949  pd=14.02  ps=14.02
xm72  gate6    store6  vdd  vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46
xbit6 ramp     gate6   clear vss  dtc_unit m=64

xm75  up7      c7      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm76  store7   latch   up7  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm77  store7   latchb  dn7  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm78  dn7      c7      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm79  gate7    store7  vss  vss  sky130_fd_pr__nfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46
xm80  gate7    store7  vdd  vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46
xbit7 ramp     gate7   clear vss  dtc_unit m=128

xm83  up8      c8      vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm84  store8   latch   up8  vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15                   ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xm85  store8   latchb  dn8  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm86  dn8      c8      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15                   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xm87  gate8    store8  vss  vss  sky130_fd_pr__nfet_01v8 w=26.88 l=0.15                   ad=7.795  as=7.795  pd=54.34  ps=54.34
xm88  gate8    store8  vdd  vdd  sky130_fd_pr__pfet_01v8 w=13.44 l=0.15                   ad=3.898  as=3.898  pd=27.46  ps=27.46
xbit8 ramp     gate8   clear vss  dtc_unit m=256

* ---------------------------------------------------------------- offset bank
* As large as the switched bank and always switched in. It lowers the slope ratio between
* codes 0 and 511, and so the slope-dependent delay bow; 256 units left 1.8 ps INL at tt.
xoffset ramp   vdd     clear vss  dtc_unit m=512
.ends dtc
