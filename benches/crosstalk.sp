crosstalk between channels, for steps in the reset and inside the window, and frame memory

.include ../ip/tia_afe.spice
.include phases.inc

Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

XAFE vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds over1 over2 over3 over4 tia_afe

* electrodes
* Every channel converts 25 pA from frame 0. Channel a steps to 225 pA inside the reset
* of frame 4a - 1 and holds it: frame 4a - 2 is its low frame, 4a - 1 its high frame and
* 4a its second high frame, which gives its memory. The next channel's low frame comes
* three frames after the step, so a victim read has been constant for three frames.
* Channel 4 then steps back to 25 pA at +60.5 us of frame 17, 40 us after the clamp
* release, against its second high frame. The other channels are symmetrical, so one
* step inside the window stands for all four.
Iel1 el1 0 pwl(0 0 20u 0 21u 25p 322.5u 25p 323.5u 225p)
Iel2 el2 0 pwl(0 0 20u 0 21u 25p 722.5u 25p 723.5u 225p)
Iel3 el3 0 pwl(0 0 20u 0 21u 25p 1122.5u 25p 1123.5u 225p)
Iel4 el4 0 pwl(0 0 20u 0 21u 25p 1522.5u 25p 1523.5u 225p 1780.5u 225p 1781.5u 25p)
Ce1 el1 0 1p
Ce2 el2 0 1p
Ce3 el3 0 1p
Ce4 el4 0 1p
Cl1 out1 0 2p
Cl2 out2 0 2p
Cl3 out3 0 2p
Cl4 out4 0 2p

* reltol is tightened because the default 1e-3 left errors of up to 1 mV on the floating
* hold nodes at slow, which moved single pairs by 0.03%. A maximum step above 0.1 us does
* the same. The supply rises in 1 us, because at this reltol a 10 us ramp spends minutes
* in picosecond steps while the supply is still below a threshold voltage.
* The run starts from every node at 0 V (uic), the state of the macro with its supply
* off. An operating point with the supply at 0 V failed at slow, and ngspice's transient
* fallback then left the nodes without a dc path wherever it stopped.
.options gmin=1e-15 klu reltol=1e-4
.control
set num_threads=1
echo "gmin = 1e-15"
save out1 out2 out3 out4
tran 0.1u 1826u uic

* sampled step of every channel in frames 1 to 17
* A failed meas keeps the value it had, so each one starts from a sentinel.
let sampled = vector(72)
let missing = 0
let frame = 1
while frame <= 17
  let t_clamp = 40e-6 + 100e-6*frame
  let t_held = 125e-6 + 100e-6*frame
  foreach ch 1 2 3 4
    let clamp = 1e30
    let held = 1e30
    meas tran clamp find v(out$ch) at=$&t_clamp
    meas tran held find v(out$ch) at=$&t_held
    if abs(clamp) > 1e29 | abs(held) > 1e29
      let missing = missing + 1
    end
    let sampled[4*frame + $ch - 1] = held - clamp
  end
  let frame = frame + 1
end
if missing > 0
  echo "crosstalk.measure = failed ($&missing samples)"
  quit 1
end

* victims against the driven channel, and the driven channel's second frame
* A dead channel would divide by nothing, so each driven response must reach 50 mV.
let worst_reset = 0
let least_reset = 100
let memory_worst = 0
foreach aggressor 1 2 3 4
  let low = 4*(4*$aggressor - 2)
  let high = low + 4
  let second = low + 8
  let driven = sampled[high + $aggressor - 1] - sampled[low + $aggressor - 1]
  if abs(driven) < 0.05
    echo "crosstalk.measure = failed (channel $aggressor responds by $&driven V)"
    quit 1
  end
  let memory = 100*abs(sampled[second + $aggressor - 1] - sampled[high + $aggressor - 1])/abs(driven)
  echo "memory_pct_ch$aggressor = $&memory"
  let memory_worst = max(memory_worst, memory)
  foreach victim 1 2 3 4
    if $victim <> $aggressor
      let moved = abs(sampled[high + $victim - 1] - sampled[low + $victim - 1])
      let share = 100*moved/abs(driven)
      echo "pct_$aggressor$victim = $&share"
      let worst_reset = max(worst_reset, share)
      let least_reset = min(least_reset, share)
    end
  end
end

* channel 4 stepping inside the window of frame 17, against frame 16
let driven_window = sampled[68 + 3] - sampled[64 + 3]
if abs(driven_window) < 0.05
  echo "crosstalk.measure = failed (channel 4 responds by $&driven_window V inside the window)"
  quit 1
end
let worst_window = 0
foreach victim 1 2 3
  let moved = abs(sampled[68 + $victim - 1] - sampled[64 + $victim - 1])
  let share = 100*moved/abs(driven_window)
  echo "pct_window_4$victim = $&share"
  let worst_window = max(worst_window, share)
end
let pair_spread_pct = worst_reset - least_reset
let worst = max(worst_reset, worst_window)
echo "pair_spread_pct = $&pair_spread_pct"
echo "memory_pct = $&memory_worst"
echo "worst_reset_pct = $&worst_reset"
echo "worst_window_pct = $&worst_window"
echo "worst_pct = $&worst"
.endc
.end
