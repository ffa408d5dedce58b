supply rejection at 1 kHz, read against a ripple-free copy of the macro
* Two copies of the analog top run side by side from the same bench phases, each with
* its own supply, vcm and electrodes, and every channel converts 125 pA. 10 mV peak of
* 1 kHz ripple on the first copy's vdd starts from zero at 220 us, so frames 2 to 11
* start at ripple phases of 0 to 324 degrees in steps of 36. The shift of a frame is
* its sampled step less the same frame of the ripple-free copy, so the settling after
* power-up cancels. The shift is linear in the ripple and goes as a cos(phase) +
* b sin(phase). The figure is the larger of the fitted amplitude and the largest shift read.

.include ../ip/tia_afe.spice
.include phases.inc

* rippled copy
Bsup vsup 0 v = {vdd}*min(time/10u, 1) + (time < 220u ? 0 : 0.01*sin(2*pi*1e3*(time - 220u)))
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k
XAFE vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds tia_afe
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

* ripple-free copy
Vsupr vsupr 0 pwl(0 0 10u {vdd})
Rsupr vsupr vddr 1
Vcmsr vcmr_src 0 0.8
Rcmr vcmr_src vcmr 10k
XDRR1 rst_q 0 0 vddr vddr rstr sky130_fd_sc_hd__buf_4
XDRR2 mid_q 0 0 vddr vddr midr sky130_fd_sc_hd__buf_4
XDRR3 smp_q 0 0 vddr vddr smpr sky130_fd_sc_hd__buf_4
XDRR4 cds_q 0 0 vddr vddr cdsr sky130_fd_sc_hd__buf_4
XAFER vddr 0 vcmr elr1 elr2 elr3 elr4 outr1 outr2 outr3 outr4 rstr midr smpr cdsr tia_afe
Ielr1 elr1 0 pwl(0 0 20u 0 21u 125p)
Ielr2 elr2 0 pwl(0 0 20u 0 21u 125p)
Ielr3 elr3 0 pwl(0 0 20u 0 21u 125p)
Ielr4 elr4 0 pwl(0 0 20u 0 21u 125p)
Cer1 elr1 0 1p
Cer2 elr2 0 1p
Cer3 elr3 0 1p
Cer4 elr4 0 1p
Clr1 outr1 0 2p
Clr2 outr2 0 2p
Clr3 outr3 0 2p
Clr4 outr4 0 2p

.options gmin=1e-15 klu
.control
set num_threads=1
echo "gmin = 1e-15"
save out1 out2 out3 out4 outr1 outr2 outr3 outr4
tran 0.1u 1222u

* sampled steps of both copies, each meas from a sentinel
let step = vector(12)
let step_free = vector(12)
let missing = 0
foreach ch 1 2 3 4
  foreach frame 1 2 3 4 5 6 7 8 9 10 11
    let t_clamp = 36e-6 + 100e-6*$frame
    let t_held = 121e-6 + 100e-6*$frame
    let clamp = 1e30
    let held = 1e30
    let clamp_free = 1e30
    let held_free = 1e30
    meas tran clamp find v(out$ch) at=$&t_clamp
    meas tran held find v(out$ch) at=$&t_held
    meas tran clamp_free find v(outr$ch) at=$&t_clamp
    meas tran held_free find v(outr$ch) at=$&t_held
    if abs(clamp) > 1e29 | abs(held) > 1e29 | abs(clamp_free) > 1e29 | abs(held_free) > 1e29
      let missing = missing + 1
    end
    let step[$frame] = held - clamp
    let step_free[$frame] = held_free - clamp_free
  end
  let shift_$ch = 1e3*(step[2,11] - step_free[2,11])
  let drift_$ch = 1e3*abs(step_free[11] - step_free[1])
end
if missing > 0
  echo "psr_1k.measure = failed ($&missing frames)"
  quit 1
end

* fit over the ripple phase
let phase = vector(10)*36*pi/180
let cc = mean(cos(phase)^2)
let ss = mean(sin(phase)^2)
let cs = mean(cos(phase)*sin(phase))
let det = cc*ss - cs^2
let dev = vector(4)
let measured = vector(4)
let drift = vector(4)
foreach ch 1 2 3 4
  let dc = mean(shift_$ch*cos(phase))
  let ds = mean(shift_$ch*sin(phase))
  let a = (dc*ss - ds*cs)/det
  let b = (ds*cc - dc*cs)/det
  let measured[$ch - 1] = vecmax(abs(shift_$ch))
  let dev[$ch - 1] = max(sqrt(a^2 + b^2), measured[$ch - 1])
  let drift[$ch - 1] = drift_$ch
end
let drift_mv = vecmax(drift)
let measured_mv = vecmax(measured)
let dev_mv = vecmax(dev)
echo "drift_mv = $&drift_mv"
echo "measured_mv = $&measured_mv"
echo "dev_mv = $&dev_mv"
.endc
.end
