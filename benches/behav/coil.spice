* ----------------------------------------------------------------------------
* coil.spice : behavioural tank load for loop bring-up (bench only)
* ----------------------------------------------------------------------------
.subckt coil p n vss
rp p vss 1meg
rn n vss 1meg
.ends coil
