overrange on one and on two channels, and the frame after each
* Frame n starts at 20 us + n x 100 us, phases from the bench, and every current change
* ends 3.5 us into a frame, inside its reset. Every channel converts 125 pA, and frame 2 is
* the reference.
* Channel 1 is driven to 2.5 nA in frame 3 and to -250 pA in frame 5, channels 1 and 2
* to 2.5 nA in frame 7, and each overranged frame is followed by one at 125 pA.

.include ../ip/tia_afe.spice
.include phases.inc

Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

XAFE vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds tia_afe

* electrodes
Iel1 el1 0 pwl(0 0 20u 0 21u 125p 322.5u 125p 323.5u 2500p 422.5u 2500p 423.5u 125p 522.5u 125p 523.5u -250p
+ 622.5u -250p 623.5u 125p 722.5u 125p 723.5u 2500p 822.5u 2500p 823.5u 125p)
Iel2 el2 0 pwl(0 0 20u 0 21u 125p 722.5u 125p 723.5u 2500p 822.5u 2500p 823.5u 125p)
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

* The supply rises in 1 us, because at reltol 1e-4 a 10 us ramp spends minutes in
* picosecond steps while the supply is still below a threshold voltage.
.options gmin=1e-15 klu reltol=1e-4
.control
set num_threads=1
echo "gmin = 1e-15"
save out1 out2 out3 out4
tran 0.1u 926u uic

* sampled step of every channel in frames 2 to 8, each meas from a sentinel
let steps = vector(36)
let missing = 0
let frame = 2
while frame <= 8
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
    let steps[4*frame + $ch - 1] = held - clamp
  end
  let frame = frame + 1
end
if missing > 0
  echo "overrange.measure = failed ($&missing samples)"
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
  echo "overrange.measure = failed (reference readings of $&reading_low to $&reading_high V)"
  quit 1
end
let reading_mv = 1e3*reading_low
echo "reading_mv = $&reading_mv"

* other channels in each overranged frame, in percent of their reference reading
foreach case 3 5 7
  let moved = 0
  foreach victim 2 3 4
    if $case < 7 | $victim > 2
      let share = 100*abs(steps[4*$case + $victim - 1] - reference[$victim - 1])/reference[$victim - 1]
      let moved = max(moved, share)
    end
  end
  if $case = 3
    let one_high_pct = moved
    echo "one_high_pct = $&moved"
  end
  if $case = 5
    let one_low_pct = moved
    echo "one_low_pct = $&moved"
  end
  if $case = 7
    echo "two_high_pct = $&moved"
  end
end
let one_pct = max(one_high_pct, one_low_pct)
echo "one_pct = $&one_pct"

* every channel in the frame after each overranged frame
* after_pct_NC is channel C in frame N, signed.
let recovery_one_pct = 0
let recovery_two_pct = 0
foreach case 4 6 8
  foreach ch 1 2 3 4
    let share = 100*(steps[4*$case + $ch - 1] - reference[$ch - 1])/reference[$ch - 1]
    echo "after_pct_$case$ch = $&share"
    if $case < 8
      let recovery_one_pct = max(recovery_one_pct, abs(share))
    else
      let recovery_two_pct = max(recovery_two_pct, abs(share))
    end
  end
end
echo "recovery_one_pct = $&recovery_one_pct"
echo "recovery_two_pct = $&recovery_two_pct"
.endc
.end
