overload of whole frames on one, two and three channels, and the frame after each
* Frame n starts at 20 us + n x 100 us, phases from the bench, and every current change
* ends 3.5 us into a frame, inside its reset. Every channel converts 125 pA and frame 2
* is the reference. Channel 1 is overranged in frames 3 (2.5 nA), 5 (10 nA) and
* 7 (-250 pA), channels 1 and 2 in frame 9 and channels 1 to 3 in frame 11 (2.5 nA).
* Every overranged frame is followed by one at 125 pA.

.include ../ip/tia_afe.spice
.include phases.inc

Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

XAFE vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds over1 over2 over3 over4 tia_afe

* electrodes
Iel1 el1 0 pwl(0 0 20u 0 21u 125p 322.5u 125p 323.5u 2500p 422.5u 2500p 423.5u 125p 522.5u 125p 523.5u 10n
+ 622.5u 10n 623.5u 125p 722.5u 125p 723.5u -250p 822.5u -250p 823.5u 125p 922.5u 125p 923.5u 2500p
+ 1022.5u 2500p 1023.5u 125p 1122.5u 125p 1123.5u 2500p 1222.5u 2500p 1223.5u 125p)
Iel2 el2 0 pwl(0 0 20u 0 21u 125p 922.5u 125p 923.5u 2500p 1022.5u 2500p 1023.5u 125p 1122.5u 125p
+ 1123.5u 2500p 1222.5u 2500p 1223.5u 125p)
Iel3 el3 0 pwl(0 0 20u 0 21u 125p 1122.5u 125p 1123.5u 2500p 1222.5u 2500p 1223.5u 125p)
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
save out1 out2 out3 out4 over1 over2 over3 over4 vdd
tran 0.1u 1326u uic

let supply = mean(v(vdd))

* sampled step and flag of every channel in frames 2 to 12, each meas from a sentinel
let steps = vector(52)
let flags = vector(52)
let missing = 0
let frame = 2
while frame <= 12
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
* The channels up to last_over are the overranged ones.
let whole_pct = 0
let flag_errors = 0
foreach case 3 5 7 9 11
  let last_over = 1
  if $case = 9
    let last_over = 2
  end
  if $case = 11
    let last_over = 3
  end
  let moved = 0
  foreach ch 1 2 3 4
    let flag = flags[4*$case + $ch - 1]
    if $ch <= last_over
      if flag = 0
        let flag_errors = flag_errors + 1
        echo "overrange.unflagged = channel $ch in frame $case"
      end
    else
      let share = 100*abs(steps[4*$case + $ch - 1] - reference[$ch - 1])/reference[$ch - 1]
      let moved = max(moved, share)
      if flag = 1
        let flag_errors = flag_errors + 1
        echo "overrange.false_flag = channel $ch in frame $case"
      end
    end
  end
  echo "moved_pct_$case = $&moved"
  let whole_pct = max(whole_pct, moved)
end
echo "whole_pct = $&whole_pct"

* every channel in the frame after each case, signed, and no flag there
* after_pct_NC is channel C in frame N.
let after_pct = 0
foreach case 4 6 8 10 12
  foreach ch 1 2 3 4
    let share = 100*(steps[4*$case + $ch - 1] - reference[$ch - 1])/reference[$ch - 1]
    echo "after_pct_$case$ch = $&share"
    let after_pct = max(after_pct, abs(share))
    if flags[4*$case + $ch - 1] = 1
      let flag_errors = flag_errors + 1
      echo "overrange.false_flag = channel $ch in frame $case"
    end
  end
end
echo "after_pct = $&after_pct"
echo "flag_errors = $&flag_errors"
.endc
.end
