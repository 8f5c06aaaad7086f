fridtc vco bench: tuning table, band overlap, gain, power and swing
* ----------------------------------------------------------------------------
* vco.spice : oscillator tuning over bands and control voltage
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- sweep state
.param frac=0.5 bit0=0 bit1=0 bit2=0

* ---------------------------------------------------------------- supplies and controls
vsup  vdd   0  {vdd}
iib   ib    0  20u
ven   en    0  {vdd}
vb0   b0    0  {bit0*vdd}
vb1   b1    0  {bit1*vdd}
vb2   b2    0  {bit2*vdd}
vctl  vctrl 0  {0.4+frac*(vdd-0.8)}

* ---------------------------------------------------------------- oscillator and coil
xvco  tp tn vctrl b0 b1 b2 en ib vdd 0 vco
xcoil tp tn 0 coil

* ---------------------------------------------------------------- tank loads
* Stand-ins for the first divider cell and the output buffer inputs.
cdiv_p tp 0 30f
cdiv_n tn 0 30f
cbuf_p tp 0 20f
cbuf_n tn 0 20f
cw_tp  tp 0 20f    $ 200 um to the buffer and divider
cw_tn  tn 0 20f    $ 200 um to the buffer and divider

.ic v(tp)=1.0 v(tn)=0.8

.control

* ---------------------------------------------------------------- sweep
* Five points per band, from vctrl = 0.4 V to vdd - 0.4 V in quarters.
* Frequency is taken over 10 periods after 5 ns.
let npoint = 5
let fr    = vector(40)
let vc    = vector(40)
let pw    = vector(40)
let amp   = vector(40)
let band  = 0
while band < 8
  let b0 = band - 2*floor(band/2)
  let b1 = floor(band/2) - 2*floor(band/4)
  let b2 = floor(band/4)
  let point = 0
  while point < npoint
    let quarter = point/4
    alterparam bit0 = $&b0
    alterparam bit1 = $&b1
    alterparam bit2 = $&b2
    alterparam frac = $&quarter
    reset
    tran 6p 10n 0 6p
    let vd = v(tp) - v(tn)
    meas tran ta   when vd=0 rise=1  td=5n
    meas tran tb   when vd=0 rise=11 td=5n
    meas tran isup avg i(vsup)  from=5n to=10n
    meas tran vsum avg v(vdd)   from=5n to=10n
    meas tran vcon avg v(vctrl) from=5n to=10n
    meas tran vpp  pp  vd       from=5n to=10n
    let index = band*npoint + point
    let fr[index]  = 10/(tb - ta)
    let vc[index]  = vcon
    let pw[index]  = -isup*vsum
    let amp[index] = vpp/2
    let ftab = fr[index]
    echo table $&band $&vcon $&ftab
    let point = point + 1
  end
  let band = band + 1
end

* ---------------------------------------------------------------- band edges and steps
let flo  = vector(8)
let fmid = vector(8)
let fhi  = vector(8)
let band = 0
while band < 8
  let flo[band]  = fr[band*npoint]
  let fmid[band] = fr[band*npoint + 2]
  let fhi[band]  = fr[band*npoint + 4]
  let band = band + 1
end

let overlap = 1e9
let stepmin = 1e9
let reach   = 1e9
let band = 0
while band < 7
  let step    = fmid[band] - fmid[band+1]
  let share   = 100*(fhi[band+1] - flo[band])/step
  let steppct = 100*step/fmid[band]
  let up      = (fhi[band+1] - fmid[band+1])/step
  let down    = (fmid[band] - flo[band])/step
  if share < overlap
    let overlap = share
  end
  if steppct < stepmin
    let stepmin = steppct
  end
  if up < reach
    let reach = up
  end
  if down < reach
    let reach = down
  end
  let band = band + 1
end

* ---------------------------------------------------------------- figures
* Gain is the slope between the quarter points of band 3, the band that
* holds the 3.03 GHz lock point at tt.
let kvco           = (fr[3*npoint + 3] - fr[3*npoint + 1])/(vc[3*npoint + 3] - vc[3*npoint + 1])
let fmin_ghz       = vecmin(flo)/1e9
let fmax_ghz       = vecmax(fhi)/1e9
let kvco_mhz_per_v = kvco/1e6
let power_mw       = vecmax(pw)*1e3
let swing_v        = vecmin(amp)
echo fmin_ghz = $&fmin_ghz
echo fmax_ghz = $&fmax_ghz
echo overlap_pct = $&overlap
echo band_step_pct_min = $&stepmin
echo reach_steps_min = $&reach
echo kvco_mhz_per_v = $&kvco_mhz_per_v
echo power_mw = $&power_mw
echo swing_v = $&swing_v
rusage
.endc

.end
