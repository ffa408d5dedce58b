supply rejection at 1 kHz, read against a ripple-free run of the same sample
* dev_mv is the larger of the largest shift read and the largest shift at any ripple
* phase. Frames 2 to 7 start 36 degrees of ripple apart, and their shifts are fitted by
* least squares as c + a cos(phase) + b sin(phase), whose largest value is
* |c| + sqrt(a^2 + b^2). residual_mv is the largest part of a shift that the fit leaves.

.include ../ip/tia_afe.spice
.include phases.inc

* ripple, amplitude set by alter
Vripple ripple_on 0 1
Bsup vsup 0 v = {vdd} + v(ripple_on)*0.01*sin(2*pi*1e3*time)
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

* sampled steps, rippled run first, each meas from a sentinel
* alter keeps the parsed circuit, so both runs hold the same mismatch sample. Frame 1
* still carries the start of the ripple and is not read.
foreach ripple 1 0
  alter vripple dc = $ripple
  tran 0.1u 826u 0 1u
  let missing = 0
  let step = vector(24)
  foreach ch 1 2 3 4
    foreach frame 2 3 4 5 6 7
      let t_clamp = 40e-6 + 100e-6*$frame
      let t_held = 125e-6 + 100e-6*$frame
      let clamp = 1e30
      let held = 1e30
      meas tran clamp find v(out$ch) at=$&t_clamp
      meas tran held find v(out$ch) at=$&t_held
      if abs(clamp) > 1e29 | abs(held) > 1e29
        let missing = missing + 1
      end
      let step[6*($ch - 1) + $frame - 2] = held - clamp
    end
  end
  if $ripple > 0
    set rippled = $curplot
  end
end
let missing = missing + {$rippled}.missing
if missing > 0
  echo "psr_1k.measure = failed ($&missing frames)"
  quit 1
end

* An operating point in the dead state of the OTA would read as perfect rejection.
let step_low = vecmin(step)
let step_high = vecmax(step)
if step_low < 0.1 | step_high > 0.4
  echo "psr_1k.measure = failed (ripple-free steps of $&step_low to $&step_high V)"
  quit 1
end

* least-squares fit over the ripple phase
let shift = 1e3*({$rippled}.step - step)
let phase = vector(6)*36*pi/180
let sc = mean(cos(phase))
let ss = mean(sin(phase))
let scc = mean(cos(phase)^2)
let sss = mean(sin(phase)^2)
let scs = mean(cos(phase)*sin(phase))
let det = (scc*sss - scs^2) - sc*(sc*sss - scs*ss) + ss*(sc*scs - scc*ss)
let dev = vector(4)
let common = vector(4)
let sine = vector(4)
let measured = vector(4)
let residual = vector(4)
let drift = vector(4)
foreach ch 1 2 3 4
  let base = 6*($ch - 1)
  let channel = shift[base, base + 5]
  let y = mean(channel)
  let yc = mean(channel*cos(phase))
  let ys = mean(channel*sin(phase))
  let level = (y*(scc*sss - scs^2) - sc*(yc*sss - scs*ys) + ss*(yc*scs - scc*ys))/det
  let a = ((yc*sss - scs*ys) - y*(sc*sss - scs*ss) + ss*(sc*ys - yc*ss))/det
  let b = ((scc*ys - yc*scs) - sc*(sc*ys - yc*ss) + y*(sc*scs - scc*ss))/det
  let common[$ch - 1] = level
  let sine[$ch - 1] = sqrt(a^2 + b^2)
  let measured[$ch - 1] = vecmax(abs(channel))
  let residual[$ch - 1] = vecmax(abs(channel - level - a*cos(phase) - b*sin(phase)))
  let dev[$ch - 1] = max(abs(level) + sine[$ch - 1], measured[$ch - 1])
  let drift[$ch - 1] = 1e3*abs(step[base + 5] - step[base])
end
let drift_mv = vecmax(drift)
let common_mv = vecmax(abs(common))
let sine_mv = vecmax(sine)
let measured_mv = vecmax(measured)
let residual_mv = vecmax(residual)
let dev_mv = vecmax(dev)
echo "drift_mv = $&drift_mv"
echo "common_mv = $&common_mv"
echo "sine_mv = $&sine_mv"
echo "measured_mv = $&measured_mv"
echo "residual_mv = $&residual_mv"
echo "dev_mv = $&dev_mv"
.endc
.end
