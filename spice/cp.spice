* ----------------------------------------------------------------------------
* cp.spice : steered charge pump with replica servo and trim
* ----------------------------------------------------------------------------
.subckt cp up upb dn dnb out vpreset preset_en cp_en t0 t1 t2 t3 ib ibo vdd vss

* ---------------------------------------------------------------- control inverters
xmc0   cp_enb     cp_en      vss     vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58  ps=1.58
xmc1   cp_enb     cp_en      vdd     vdd     sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29  as=0.29  pd=2.58  ps=2.58
xmc2   preset_enb preset_en  vss     vss     sky130_fd_pr__nfet_01v8     w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58  ps=1.58
xmc3   preset_enb preset_en  vdd     vdd     sky130_fd_pr__pfet_01v8     w=1     l=0.15        ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- trimmed reference
* The trim switches act on a reference of 1 uA units, so the sources and the
* output path carry no switches. The down sources mirror vbn at 10 to 1. The
* diode is built from the same narrow unit because a narrow pfet carries about
* twice the current per width of a wide one.
xmb0   ib         ib         vdd     vdd     sky130_fd_pr__pfet_01v8     w=0.77  l=0.5   m=20  ad=0.223 as=0.223 pd=2.12  ps=2.12  $ 20 uA diode
xmb1   vbn        ib         vdd     vdd     sky130_fd_pr__pfet_01v8     w=0.77  l=0.5   m=12  ad=0.223 as=0.223 pd=2.12  ps=2.12  $ 12 uA base
xmb2   tr0        ib         vdd     vdd     sky130_fd_pr__pfet_01v8     w=0.77  l=0.5         ad=0.223 as=0.223 pd=2.12  ps=2.12  $ t0, 1 uA
xmb3   tr1        ib         vdd     vdd     sky130_fd_pr__pfet_01v8     w=0.77  l=0.5   m=2   ad=0.223 as=0.223 pd=2.12  ps=2.12  $ t1, 2 uA
xmb4   tr2        ib         vdd     vdd     sky130_fd_pr__pfet_01v8     w=0.77  l=0.5   m=4   ad=0.223 as=0.223 pd=2.12  ps=2.12  $ t2, 4 uA
xmb5   tr3        ib         vdd     vdd     sky130_fd_pr__pfet_01v8     w=0.77  l=0.5   m=8   ad=0.223 as=0.223 pd=2.12  ps=2.12  $ t3, 8 uA
xmb6   vbn        t0         tr0     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb7   vbn        t1         tr1     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb8   vbn        t2         tr2     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb9   vbn        t3         tr3     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.15        ad=0.29  as=0.29  pd=2.58  ps=2.58
xmb10  vbn        vbn        vss     vss     sky130_fd_pr__nfet_01v8     w=3     l=0.5   m=2   ad=0.87  as=0.87  pd=6.58  ps=6.58  $ 20 uA at code 8

* ---------------------------------------------------------------- sources
xmu0   pu         vbp        vdd     vdd     sky130_fd_pr__pfet_01v8     w=8     l=0.5   m=20  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ 200 uA at code 8, gate from the servo
xmd0   pd         vbn        vss     vss     sky130_fd_pr__nfet_01v8     w=3     l=0.5   m=20  ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---------------------------------------------------------------- steering switches
* Idle current is steered into dump, which the buffer holds at out, so the
* sources stay in saturation between pulses. Pumping one way for many cycles
* overloads the buffer and lets dump run to a rail, and the first pulses
* after that carry a charge error.
xmw0   ou         upb        pu      vdd     sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35        ad=3.48  as=3.48  pd=24.58 ps=24.58 $ lvt, 110 mV drop at 270 uA
xmw1   du         up         pu      vdd     sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35        ad=3.48  as=3.48  pd=24.58 ps=24.58
xmw2   od         dn         pd      vss     sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15        ad=1.16  as=1.16  pd=8.58  ps=8.58
xmw3   dd         dnb        pd      vss     sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15        ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- enable switches
* cp_en opens the output path only. While the pump is off, each source also
* has a path into dump, so it stays in saturation whatever the PFD asks, and
* the servo and dump buffer stay regulated. Up and down then match from the
* first pulse after enable. The dump paths carry an always-on copy of the
* enable switch, so pu and pd do not move when the steering changes sides.
xmn0   out        cp_enb     ou      vdd     sky130_fd_pr__pfet_01v8_lvt w=24    l=0.35        ad=6.96  as=6.96  pd=48.58 ps=48.58 $ half the steering switch drop, copied in the replica
xmn1   out        cp_en      od      vss     sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15        ad=1.16  as=1.16  pd=8.58  ps=8.58
xmn2   dump       cp_en      pu      vdd     sky130_fd_pr__pfet_01v8_lvt w=12    l=0.35        ad=3.48  as=3.48  pd=24.58 ps=24.58 $ same as the dump switch
xmn3   dump       cp_enb     pd      vss     sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15        ad=1.16  as=1.16  pd=8.58  ps=8.58
xmn4   dump       vss        du      vdd     sky130_fd_pr__pfet_01v8_lvt w=24    l=0.35        ad=6.96  as=6.96  pd=48.58 ps=48.58 $ copies of the enable switches
xmn5   dump       vdd        dd      vss     sky130_fd_pr__nfet_01v8_lvt w=4     l=0.15        ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- replica branch
* The servo moves vbp until rep sits at out. The replica then carries equal
* up and down currents at the output voltage, and so do the main sources.
xmr0   rpu        vbp        vdd     vdd     sky130_fd_pr__pfet_01v8     w=8     l=0.5   m=4   ad=2.32  as=2.32  pd=16.58 ps=16.58 $ one fifth of the main sources
xmr1   rou        vss        rpu     vdd     sky130_fd_pr__pfet_01v8_lvt w=2.4   l=0.35        ad=0.696 as=0.696 pd=5.38  ps=5.38  $ switches scaled with current
xmr4   rep        vss        rou     vdd     sky130_fd_pr__pfet_01v8_lvt w=4.8   l=0.35        ad=1.392 as=1.392 pd=10.18 ps=10.18
xmr2   rod        vdd        rpd     vss     sky130_fd_pr__nfet_01v8_lvt w=0.8   l=0.15        ad=0.232 as=0.232 pd=2.18  ps=2.18
xmr5   rep        vdd        rod     vss     sky130_fd_pr__nfet_01v8_lvt w=0.8   l=0.15        ad=0.232 as=0.232 pd=2.18  ps=2.18
xmr3   rpd        vbn        vss     vss     sky130_fd_pr__nfet_01v8     w=3     l=0.5   m=4   ad=0.87  as=0.87  pd=6.58  ps=6.58

* ---------------------------------------------------------------- amplifier bias
xma0   ibo        ibo        vdd     vdd     sky130_fd_pr__pfet_01v8     w=4     l=1     m=2   ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 20 uA diode
xma1   nbias      ibo        vdd     vdd     sky130_fd_pr__pfet_01v8     w=4     l=1           ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 10 uA
xma2   nbias      nbias      vss     vss     sky130_fd_pr__nfet_01v8     w=2     l=1           ad=0.58  as=0.58  pd=4.58  ps=4.58
xma3   tail_s     nbias      vss     vss     sky130_fd_pr__nfet_01v8     w=2     l=1           ad=0.58  as=0.58  pd=4.58  ps=4.58  $ 10 uA tails
xma4   tail_d     nbias      vss     vss     sky130_fd_pr__nfet_01v8     w=2     l=1           ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- servo amplifier
* One n input pair serves the whole range from 0.4 V to vdd - 0.4 V. Its lvt
* loads leave the pair headroom at the top. Near the bottom the tail leaves
* saturation and the pair runs on less current, which slows the servo but
* keeps the balance.
xms0   msn1       out        tail_s  vss     sky130_fd_pr__nfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58
xms1   msn2       rep        tail_s  vss     sky130_fd_pr__nfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58
xms2   msn1       msn1       vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58
xms3   msn2       msn2       vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58
xms4   vbp        msn2       vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58
xms5   msf        msn1       vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58
xms6   msf        msf        vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.5         ad=0.29  as=0.29  pd=2.58  ps=2.58
xms7   vbp        msf        vss     vss     sky130_fd_pr__nfet_01v8     w=1     l=0.5         ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------- dump buffer
xmk0   mkn        out        tail_d  vss     sky130_fd_pr__nfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk1   dump       dump       tail_d  vss     sky130_fd_pr__nfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk2   mkn        mkn        vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58
xmk3   dump       mkn        vdd     vdd     sky130_fd_pr__pfet_01v8_lvt w=2     l=0.5         ad=0.58  as=0.58  pd=4.58  ps=4.58

* ---------------------------------------------------------------- compensation
xcc    vbp        rep        sky130_fd_pr__cap_mim_m3_1 w=22 l=22                         $ 1 pF Miller across the replica stage
xcd    dump       vss        sky130_fd_pr__cap_mim_m3_1 w=22 l=22                         $ 1 pF holds dump through switching

* ---------------------------------------------------------------- preset switch
xmp0   out        preset_en  vpreset vss     sky130_fd_pr__nfet_01v8     w=2     l=0.15        ad=0.58  as=0.58  pd=4.58  ps=4.58
xmp1   out        preset_enb vpreset vdd     sky130_fd_pr__pfet_01v8     w=4     l=0.15        ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---------------------------------------------------------------- wire loads
cw_out  out  vss 5f    $ 50 um to the filter
cw_rep  rep  vss 3f    $ 30 um
cw_dump dump vss 3f    $ 30 um
cw_pu   pu   vss 4f    $ 40 um over the source array
cw_pd   pd   vss 3f    $ 30 um
cw_vbp  vbp  vss 3f    $ 30 um
cw_vbn  vbn  vss 3f    $ 30 um
cw_ib   ib   vss 10f   $ 100 um from the bias block
cw_ibo  ibo  vss 10f   $ 100 um from the bias block
.ends cp
