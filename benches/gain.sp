transimpedance gain of every channel between 0 and 250 pA
* Frames at zero current and at 250 pA on every channel, phases from the bench.

.include ../ip/tia_afe.spice
.include phases.inc

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

XAFE vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds over1 over2 over3 over4 tia_afe

* electrodes, full scale from the third frame
Iel1 el1 0 pwl(0 0 222.5u 0 223.5u 250p)
Iel2 el2 0 pwl(0 0 222.5u 0 223.5u 250p)
Iel3 el3 0 pwl(0 0 222.5u 0 223.5u 250p)
Iel4 el4 0 pwl(0 0 222.5u 0 223.5u 250p)
Ce1 el1 0 1p
Ce2 el2 0 1p
Ce3 el3 0 1p
Ce4 el4 0 1p
Cl1 out1 0 2p
Cl2 out2 0 2p
Cl3 out3 0 2p
Cl4 out4 0 2p

.options gmin=1e-15 klu
.control
set num_threads=1
echo "gmin = 1e-15"
save out1 out2 out3 out4 over1 over2 over3 over4 vdd
tran 0.1u 329u
foreach ch 1 2 3 4
  meas tran clamp2_$ch find v(out$ch) at=140u
  meas tran held2_$ch find v(out$ch) at=225u
  meas tran clamp3_$ch find v(out$ch) at=240u
  meas tran held3_$ch find v(out$ch) at=325u
end
let gains = vector(4)
let gains[0] = ((held3_1 - clamp3_1) - (held2_1 - clamp2_1))/250e-12/1e9
let gains[1] = ((held3_2 - clamp3_2) - (held2_2 - clamp2_2))/250e-12/1e9
let gains[2] = ((held3_3 - clamp3_3) - (held2_3 - clamp2_3))/250e-12/1e9
let gains[3] = ((held3_4 - clamp3_4) - (held2_4 - clamp2_4))/250e-12/1e9
let min_mv_pa = vecmin(gains)
let max_mv_pa = vecmax(gains)
let spread_pct = (max_mv_pa/min_mv_pa - 1)*100
echo "min_mv_pa = $&min_mv_pa"
echo "max_mv_pa = $&max_mv_pa"
echo "spread_pct = $&spread_pct"

* zero-current frame against the clamp level
let zero_max_mv = 0
foreach ch 1 2 3 4
  let zero = 1e3*(held2_$ch - clamp2_$ch)
  echo "zero_mv_ch$ch = $&zero"
  let zero_max_mv = max(zero_max_mv, abs(zero))
end
echo "zero_max_mv = $&zero_max_mv"

* overload flags anywhere in the zero-current and full-scale frames
let supply = mean(v(vdd))
let false_trips = 0
foreach ch 1 2 3 4
  let over_peak = 1e30
  meas tran over_peak max v(over$ch) from=120u to=329u
  if over_peak > 1e29
    echo "gain.measure = failed (over$ch was not read)"
    quit 1
  end
  if over_peak > supply/2
    let false_trips = false_trips + 1
    echo "gain.false_trip = channel $ch"
  end
end
echo "false_trips = $&false_trips"

* held outputs through the next reset, up to the next rise of smp
let hold_max_mv = 0
foreach ch 1 2 3 4
  meas tran start4_$ch find v(out$ch) at=322.5u
  meas tran low4_$ch min v(out$ch) from=322.5u to=328.4u
  meas tran high4_$ch max v(out$ch) from=322.5u to=328.4u
  let moved = 1e3*max(high4_$ch - start4_$ch, start4_$ch - low4_$ch)
  echo "hold_mv_ch$ch = $&moved"
  let hold_max_mv = max(hold_max_mv, moved)
end
echo "hold_max_mv = $&hold_max_mv"
.endc
.end
