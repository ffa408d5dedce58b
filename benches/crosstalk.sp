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
* of frame 7a - 4, after its low frame 7a - 5, and holds it through frame 7a - 3, which
* gives its memory and is the reference for the window step. It steps back to 25 pA at
* +60.5 us of frame 7a - 2, 40 us after the clamp release. Three constant frames follow
* before the next channel's low frame.
Iel1 el1 0 pwl(0 0 20u 0 21u 25p 322.5u 25p 323.5u 225p 580.5u 225p 581.5u 25p)
Iel2 el2 0 pwl(0 0 20u 0 21u 25p 1022.5u 25p 1023.5u 225p 1280.5u 225p 1281.5u 25p)
Iel3 el3 0 pwl(0 0 20u 0 21u 25p 1722.5u 25p 1723.5u 225p 1980.5u 225p 1981.5u 25p)
Iel4 el4 0 pwl(0 0 20u 0 21u 25p 2422.5u 25p 2423.5u 225p 2680.5u 225p 2681.5u 25p)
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
tran 0.1u 2726u uic

* sampled step of every channel in frames 1 to 26
* A failed meas keeps the value it had, so each one starts from a sentinel.
let sampled = vector(108)
let missing = 0
let frame = 1
while frame <= 26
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
let worst_window = 0
let least_window = 100
let memory_worst = 0
foreach aggressor 1 2 3 4
  let low = 4*(7*$aggressor - 5)
  let high = low + 4
  let second = low + 8
  let stepped = low + 12
  let driven = sampled[high + $aggressor - 1] - sampled[low + $aggressor - 1]
  let driven_window = sampled[stepped + $aggressor - 1] - sampled[second + $aggressor - 1]
  if abs(driven) < 0.05 | abs(driven_window) < 0.05
    echo "crosstalk.measure = failed (channel $aggressor responds by $&driven and $&driven_window V)"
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
      let moved = abs(sampled[stepped + $victim - 1] - sampled[second + $victim - 1])
      let share = 100*moved/abs(driven_window)
      echo "pct_window_$aggressor$victim = $&share"
      let worst_window = max(worst_window, share)
      let least_window = min(least_window, share)
    end
  end
end
let pair_spread_pct = worst_reset - least_reset
let pair_spread_window_pct = worst_window - least_window
let worst = max(worst_reset, worst_window)
echo "pair_spread_pct = $&pair_spread_pct"
echo "pair_spread_window_pct = $&pair_spread_window_pct"
echo "memory_pct = $&memory_worst"
echo "worst_reset_pct = $&worst_reset"
echo "worst_window_pct = $&worst_window"
echo "worst_pct = $&worst"
.endc
.end
