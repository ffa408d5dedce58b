supply rejection at 10 kHz, four ripple phases read against a ripple-free run of the same sample
* dev_mv is the largest shift of a sampled step at any ripple phase. The shifts read at
* 0, 90, 180 and 270 degrees are fitted as c + a cos(phase) + b sin(phase), and dev_mv
* is |c| + sqrt(a^2 + b^2). residual_mv is the part of the four shifts that this form
* leaves.

.include ../ip/tia_afe.spice
.include phases.inc

* ripple, amplitude and phase set by alter
* The amplitude rises linearly over exactly one period, so the ripple never steps and
* its start leaves no net charge on the slow nA bias lines at any phase.
Vripple ripple_on 0 1
Vphase phase 0 0
Bsup vsup 0 v = {vdd} + v(ripple_on)*0.01*min(time/100u, 1)*sin(2*pi*1e4*(time - 20u) + v(phase)*pi/180)
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k
XAFE vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds over1 over2 over3 over4 tia_afe
Iel1 el1 0 pwl(0 0 20u 0 21u 125p)
Iel2 el2 0 pwl(0 0 20u 0 21u 125p)
Iel3 el3 0 pwl(0 0 20u 0 21u 125p)
Iel4 el4 0 pwl(0 0 20u 0 21u 125p)
Ce1 el1 0 1p
Ce2 el2 0 1p
Ce3 el3 0 1p
Ce4 el4 0 1p
Cl1 out1 0 2p
Cl2 out2 0 2p
Cl3 out3 0 2p
Cl4 out4 0 2p

* The supply starts at vdd from an operating point. A power-up ramp at reltol 1e-4
* takes minutes, and the default reltol leaves single frames off by up to 1.4 mV.
.options gmin=1e-15 klu reltol=1e-4
.control
set num_threads=1
echo "gmin = 1e-15"
save out1 out2 out3 out4

* ripple-free run, frames 1 and 2
* alter keeps the parsed circuit, so every run holds the same mismatch sample.
alter vripple dc = 0
tran 0.1u 326u 0 1u
let missing = 0
let step_free = vector(8)
foreach ch 1 2 3 4
  foreach frame 1 2
    let t_clamp = 40e-6 + 100e-6*$frame
    let t_held = 125e-6 + 100e-6*$frame
    let clamp = 1e30
    let held = 1e30
    meas tran clamp find v(out$ch) at=$&t_clamp
    meas tran held find v(out$ch) at=$&t_held
    if abs(clamp) > 1e29 | abs(held) > 1e29
      let missing = missing + 1
    end
    let step_free[2*($ch - 1) + $frame - 1] = held - clamp
  end
end
set free = $curplot
let shift = vector(16)
alter vripple dc = 1

* rippled runs, frame 2
* A frame keeps part of the ripple response of the frame before it, so frame 1 is left
* to settle.
foreach offset 0 90 180 270
  setplot {$free}
  alter vphase dc = $offset
  tran 0.1u 326u 0 1u
  let step = vector(4)
  let missing = 0
  foreach ch 1 2 3 4
    let clamp = 1e30
    let held = 1e30
    meas tran clamp find v(out$ch) at=240e-6
    meas tran held find v(out$ch) at=325e-6
    if abs(clamp) > 1e29 | abs(held) > 1e29
      let missing = missing + 1
    end
    let step[$ch - 1] = held - clamp
  end
  set rippled = $curplot
  setplot {$free}
  let missing = missing + {$rippled}.missing
  foreach ch 1 2 3 4
    let shift[4*($ch - 1) + $offset/90] = 1e3*({$rippled}.step[$ch - 1] - step_free[2*$ch - 1])
  end
end
if missing > 0
  echo "psr_10k.measure = failed ($&missing frames)"
  quit 1
end

* An operating point in the dead state of the OTA would read as perfect rejection.
let step_low = vecmin(step_free)
let step_high = vecmax(step_free)
if step_low < 0.1 | step_high > 0.4
  echo "psr_10k.measure = failed (ripple-free steps of $&step_low to $&step_high V)"
  quit 1
end

* fit over the four phases
let dev = vector(4)
let common = vector(4)
let sine = vector(4)
let residual = vector(4)
let drift = vector(4)
foreach ch 1 2 3 4
  let base = 4*($ch - 1)
  let s0 = shift[base]
  let s90 = shift[base + 1]
  let s180 = shift[base + 2]
  let s270 = shift[base + 3]
  let common[$ch - 1] = (s0 + s90 + s180 + s270)/4
  let sine[$ch - 1] = sqrt((s0 - s180)^2 + (s90 - s270)^2)/2
  let residual[$ch - 1] = abs(s0 - s90 + s180 - s270)/4
  let dev[$ch - 1] = abs(common[$ch - 1]) + sine[$ch - 1]
  let drift[$ch - 1] = 1e3*abs(step_free[2*$ch - 1] - step_free[2*$ch - 2])
  echo "shifts ch$ch, mV at +0, +90, +180, +270 deg: $&s0 $&s90 $&s180 $&s270"
end
let common_mv = vecmax(abs(common))
let sine_mv = vecmax(sine)
let residual_mv = vecmax(residual)
let drift_mv = vecmax(drift)
let dev_mv = vecmax(dev)
echo "drift_mv = $&drift_mv"
echo "common_mv = $&common_mv"
echo "sine_mv = $&sine_mv"
echo "residual_mv = $&residual_mv"
echo "dev_mv = $&dev_mv"
.endc
.end
