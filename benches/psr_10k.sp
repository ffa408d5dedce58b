supply rejection at 10 kHz, one ripple phase a run and the same ripple 90 degrees later
* Two copies of the analog top run side by side from the same bench phases, each with
* its own supply, vcm and electrodes, and every channel converts 125 pA. 10 mV peak of
* 10 kHz ripple with phase_deg against the frame start begins on the first copy's vdd
* at its first zero crossing in frame 2, and frames 3 and 4 are read. In frame 5 it
* moves to phase_deg + 90 where both sines are equal, and frames 6 and 7 are read. The
* ripple never jumps, because supply steps disturb the nA bias lines for tens of us.
* The shift of a frame is its sampled step less the same frame of the ripple-free copy,
* so the settling after power-up cancels. Ripple and frame share their period, so the
* root sum of squares of the shifts in frames 4 and 7 is the worst shift at any phase.

.include ../ip/tia_afe.spice
.include phases.inc

.param phase_deg = {ripple_phase}
.param t_on = {220u + 100u*(360 - phase_deg - 360*floor((360 - phase_deg)/360))/360}
.param t_switch = {520u + 100u*(45 - phase_deg - 180*floor((45 - phase_deg)/180))/360}

* rippled copy
Bsup vsup 0 v = {vdd}*min(time/10u, 1) + (time < t_on ? 0 : 0.01*sin(2*pi*1e4*(time - 220u) + (phase_deg + (time < t_switch ? 0 : 90))*pi/180))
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
tran 0.1u 822u

* shifts against the ripple-free copy, each meas from a sentinel
let missing = 0
let dev = vector(4)
let settle = vector(4)
let drift = vector(4)
foreach ch 1 2 3 4
  let shift = vector(8)
  let step_free = vector(8)
  foreach frame 1 3 4 6 7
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
    let shift[$frame] = 1e3*((held - clamp) - (held_free - clamp_free))
    let step_free[$frame] = held_free - clamp_free
  end
  let dev[$ch - 1] = sqrt(shift[4]^2 + shift[7]^2)
  let settle[$ch - 1] = max(abs(shift[4] - shift[3]), abs(shift[7] - shift[6]))
  let drift[$ch - 1] = 1e3*abs(step_free[7] - step_free[1])
end
if missing > 0
  echo "psr_10k.measure = failed ($&missing frames)"
  quit 1
end
let drift_mv = vecmax(drift)
let settle_mv = vecmax(settle)
let dev_mv = vecmax(dev)
echo "drift_mv = $&drift_mv"
echo "settle_mv = $&settle_mv"
echo "dev_mv = $&dev_mv"
.endc
.end
