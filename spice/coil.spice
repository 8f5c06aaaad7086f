* ----------------------------------------------------------------------------
* coil.spice : pi model of the 2 nH differential tank coil
* ----------------------------------------------------------------------------
* SKY130 has no inductor device, so this cell is the one place in the design
* built from ideal L, R and C. Q is 11 at 3.03 GHz across p and n at 27 C.
* Both resistances carry the +0.38 %/K of the winding's metal about 27 C,
* the simulator's nominal temperature, so Q follows the corner's .temp.

.subckt coil p n vss

* series branch
ls      p    m    2n                     $ differential inductance
rs      m    n    3.05   tc1=3.8e-3      $ sets Q 11 at 3.03 GHz with the shunt loss

* shunt branches
cox_p   p    sp   60f                    $ oxide under each half of the winding
rsub_p  sp   vss  500    tc1=3.8e-3      $ substrate loss
cox_n   n    sn   60f
rsub_n  sn   vss  500    tc1=3.8e-3

.ends coil
