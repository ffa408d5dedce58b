overload crossings late in the window, and the frame after each
* Frame n starts at 20 us + n x 100 us, phases from the bench. Every channel converts
* 125 pA and frame 2 is the reference. In frame 3 channel 1 steps to 2.5 nA inside the
* window, timed to cross the high threshold 2 to 6 us before the fall of smp. In frame 5
* it converts a constant current that crosses the high threshold in the last 12 us of
* the window. Both currents return to 125 pA inside the next frame's reset.

.include ../ip/tia_afe.spice
.include phases.inc

* late cases by corner, from the supply: tt 1.8 V, slow 1.62 V, fast 1.98 V
.param tstep = {vdd < 1.7 ? 83u : (vdd > 1.9 ? 88.5u : 86u)}
.param ilate = {vdd < 1.7 ? 405p : (vdd > 1.9 ? 270p : 330p)}

Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

XAFE vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds over1 over2 over3 over4 tia_afe

* electrodes
Iel1 el1 0 pwl(0 0 20u 0 21u 125p {320u + tstep} 125p {320u + tstep + 1u} 2500p 422.5u 2500p 423.5u 125p
+ 522.5u 125p 523.5u {ilate} 622.5u {ilate} 623.5u 125p)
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

.options gmin=1e-15 klu reltol=1e-4
.control
set num_threads=1
echo "gmin = 1e-15"
save out1 out2 out3 out4 over1 over2 over3 over4 vdd
tran 0.1u 726u uic

let supply = mean(v(vdd))

* sampled step and flag of every channel in frames 2 to 6, each meas from a sentinel
let steps = vector(28)
let flags = vector(28)
let missing = 0
let frame = 2
while frame <= 6
  let t_clamp = 40e-6 + 100e-6*frame
  let t_held = 125e-6 + 100e-6*frame
  let t_flag = 120.45e-6 + 100e-6*frame
  foreach ch 1 2 3 4
    let clamp = 1e30
    let held = 1e30
    let flag = 1e30
    meas tran clamp find v(out$ch) at=$&t_clamp
    meas tran held find v(out$ch) at=$&t_held
    meas tran flag find v(over$ch) at=$&t_flag
    if abs(clamp) > 1e29 | abs(held) > 1e29 | abs(flag) > 1e29
      let missing = missing + 1
    end
    let steps[4*frame + $ch - 1] = held - clamp
    let flags[4*frame + $ch - 1] = flag > supply/2
  end
  let frame = frame + 1
end
if missing > 0
  echo "late.measure = failed ($&missing samples)"
  quit 1
end

* A dead OTA would read as no change at all.
let reference = vector(4)
foreach ch 1 2 3 4
  let reference[$ch - 1] = steps[8 + $ch - 1]
end
let reading_low = vecmin(reference)
let reading_high = vecmax(reference)
if reading_low < 0.15 | reading_high > 0.35
  echo "late.measure = failed (reference readings of $&reading_low to $&reading_high V)"
  quit 1
end

* crossing time of each case, from the start of its frame
* A case that misses its timing counts in timing_misses, which a row holds at zero, and
* every other figure is still printed.
let t_step = 1e30
let t_constant = 1e30
meas tran t_step when v(over1)=$&supply/2 rise=1 from=341u to=426u
meas tran t_constant when v(over1)=$&supply/2 rise=1 from=541u to=626u
let cross_step_us = 1e6*(t_step - 320e-6)
let cross_constant_us = 1e6*(t_constant - 520e-6)
echo "cross_step_us = $&cross_step_us"
echo "cross_constant_us = $&cross_constant_us"
let late_miss = 0
if cross_step_us < 94.5 | cross_step_us > 98.5
  echo "late.step = crossed at +$&cross_step_us us, not 2 to 6 us before the fall of smp"
  let late_miss = late_miss + 1
end
if cross_constant_us < 88.5 | cross_constant_us > 100.5
  echo "late.constant = crossed at +$&cross_constant_us us, not in the last 12 us"
  let late_miss = late_miss + 1
end

* other channels in each case, in percent of their reference reading
let worst_pct = 0
let flag_errors = 0
foreach case 3 5
  let moved = 0
  foreach ch 1 2 3 4
    let flag = flags[4*$case + $ch - 1]
    if $ch = 1
      if flag = 0
        let flag_errors = flag_errors + 1
        echo "late.unflagged = channel 1 in frame $case"
      end
    else
      let share = 100*abs(steps[4*$case + $ch - 1] - reference[$ch - 1])/reference[$ch - 1]
      let moved = max(moved, share)
      if flag = 1
        let flag_errors = flag_errors + 1
        echo "late.false_flag = channel $ch in frame $case"
      end
    end
  end
  echo "moved_pct_$case = $&moved"
  let worst_pct = max(worst_pct, moved)
  if $case = 3
    let step_pct = moved
  else
    let constant_pct = moved
  end
end
echo "step_pct = $&step_pct"
echo "constant_pct = $&constant_pct"
echo "worst_pct = $&worst_pct"

* every channel in the frame after each case, signed, and no flag there
let after_pct = 0
foreach case 4 6
  foreach ch 1 2 3 4
    let share = 100*(steps[4*$case + $ch - 1] - reference[$ch - 1])/reference[$ch - 1]
    echo "after_pct_$case$ch = $&share"
    let after_pct = max(after_pct, abs(share))
    if flags[4*$case + $ch - 1] = 1
      let flag_errors = flag_errors + 1
      echo "late.false_flag = channel $ch in frame $case"
    end
  end
end
echo "after_pct = $&after_pct"
echo "flag_errors = $&flag_errors"
echo "timing_misses = $&late_miss"
.endc
.end
