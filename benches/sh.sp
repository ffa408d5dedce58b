tia_sh unit bench: cds sample and hold over four frames

.options gmin=1e-15 reltol=1e-4

* supply and references
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 10k

* follower sink bias, stands in for the tia_bias unit diode
Ibsf 0 vbsf 100n
XND vbsf vbsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator output, from the start level to 0.70, 0.93 and 1.16 V
* Each ramp runs from the reset release (+7 us) to the fall of smp, as int does in the
* macro, so the top frame leaves the plate at 1.16 V and the follower gate near 1.375 V.
* int is reset to vcm from +102.5 to +106.5 us, inside the hold, to give the sample
* switch the drain voltage that it sees in the macro.
* The 100 kOhm and 0.55 pF stand in for the OTA output and the integrator load,
* so the sample switch sees a source that is neither ideal nor fast.
Vint int_src 0 pwl(0 0.8 6.5u 0.8 7u 0.47 102.5u 0.47 103u 0.8
+ 106.5u 0.8 107u 0.47 200.5u 0.70 202.5u 0.70 203u 0.8
+ 206.5u 0.8 207u 0.47 300.5u 0.93 302.5u 0.93 303u 0.8
+ 306.5u 0.8 307u 0.47 400.5u 1.16 402.5u 1.16 403u 0.8 409u 0.8)
Rint int_src in 100k
Cint in 0 0.55p

* logic phases, 100 us frame, through the macro's line drivers
Vsmp smp_q 0 pulse(0 {vdd} 8.5u 1n 1n 92u 100u)
Vcds cds_q 0 pulse(0 {vdd} 8.5u 1n 1n 12u 100u)
XDR1 smp_q 0 0 vdd vdd smp sky130_fd_sc_hd__buf_4
XDR2 cds_q 0 0 vdd vdd cds sky130_fd_sc_hd__buf_4

XSH in out vcm smp cds vbsf vdd 0 tia_sh
Cload out 0 2p

.control
set num_threads=1
save v(in) v(out) v(xsh.gate) i(vsup) v(vdd) v(smp) v(xsh.pre) v(xsh.trackb)
tran 5n 409u

* A failed meas keeps what its vector held before, so every figure starts as a
* sentinel that the check below catches.
set levels = ( 470 700 930 1160 )
set quantities = ( clamp gate_clamp release start end gate_held held late last )
set figures = ( isup headroom supply smp_rise pre_fall track_on )
foreach quantity $quantities
  foreach level $levels
    let {$quantity}_$level = 1e30
  end
end
foreach name $figures
  let $name = 1e30
end

* clamp level, clamp release, both sampling edges and the hold of every frame
* The output is valid from +102.5 us until smp rises again at +108.5 us.
let frame_start = 0
foreach level $levels
  let clamp_from = frame_start + 19.5e-6
  let clamp_to = frame_start + 20.4e-6
  let release_at = frame_start + 21e-6
  let window_start = frame_start + 20.5e-6
  let window_end = frame_start + 101.5e-6
  let valid_from = frame_start + 102.5e-6
  let settled_at = frame_start + 104.5e-6
  let valid_to = frame_start + 108.4e-6
  meas tran clamp_$level avg v(out) from=$&clamp_from to=$&clamp_to
  meas tran gate_clamp_$level find v(xsh.gate) at=$&clamp_to
  meas tran release_$level find v(xsh.gate) at=$&release_at
  meas tran start_$level find v(in) at=$&window_start
  meas tran end_$level find v(in) at=$&window_end
  meas tran gate_held_$level find v(xsh.gate) at=$&valid_from
  meas tran held_$level find v(out) at=$&valid_from
  meas tran late_$level find v(out) at=$&settled_at
  meas tran last_$level find v(out) at=$&valid_to
  let frame_start = frame_start + 100e-6
end

* supply over the second frame, lowest sink drain
meas tran isup avg i(vsup) from=100u to=200u
meas tran headroom min v(out) from=0u to=409u

* plate precharge in the second frame, ended before the sample switch closes
meas tran supply avg v(vdd) from=100u to=200u
let half_supply = supply/2
set threshold = "$&half_supply"
meas tran smp_rise when v(smp)=$threshold rise=2
meas tran pre_fall when v(xsh.pre)=$threshold fall=2
meas tran track_on when v(xsh.trackb)=$threshold fall=2

let total = 0
foreach quantity $quantities
  foreach level $levels
    let total = total + abs({$quantity}_$level)
  end
end
foreach name $figures
  let total = total + abs($name)
end
if total > 1e29
  echo "sh.measure = failed"
  quit 1
end

* gain of the hold and follower on each ramp, against the flat frame
let step_470 = held_470 - clamp_470
let in_step_470 = end_470 - start_470
let gate_step_470 = gate_held_470 - gate_clamp_470
foreach level 700 930 1160
  let step_$level = held_$level - clamp_$level
  let gain_$level = (step_$level - step_470) / (end_$level - start_$level - in_step_470)
end
let gain_lowest = min(gain_700, min(gain_930, gain_1160))
let gain_highest = max(gain_700, max(gain_930, gain_1160))
let gain_mean = (gain_700 + gain_930 + gain_1160) / 3
let gain_spread_pct = 100 * (gain_highest - gain_lowest) / gain_mean
let gate_step_1160 = gate_held_1160 - gate_clamp_1160
let k_1160 = (gate_step_1160 - gate_step_470) / (end_1160 - start_1160 - in_step_470)
let a_sf_1160 = (step_1160 - step_470) / (gate_step_1160 - gate_step_470)
let pedestal_mv = 1000 * step_470
let release_mv = 1000 * a_sf_1160 * (release_470 - gate_clamp_470)
let settle_mv = 1000 * abs(held_1160 - late_1160)
let gate_top = gate_held_1160

* droop over the valid time of every level
let droop_mv = 0
foreach level $levels
  let droop_{$level}_mv = 1000 * (held_$level - last_$level)
  let droop_mv = max(droop_mv, abs(droop_{$level}_mv))
end

let supply_ua = -1e6 * isup
let precharge_ns = 1e9 * (pre_fall - smp_rise)
let precharge_gap_ns = 1e9 * (track_on - pre_fall)
let sink_headroom = headroom

echo "gmin = 1e-15"
print gain_700 gain_930 gain_1160
echo "gain = $&gain_1160"
print gain_spread_pct k_1160 a_sf_1160 gate_top
print pedestal_mv release_mv settle_mv
print droop_470_mv droop_700_mv droop_930_mv droop_1160_mv
echo "droop_mv = $&droop_mv"
print supply_ua sink_headroom
print precharge_ns precharge_gap_ns
.endc

.end
