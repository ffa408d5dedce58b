tia_sh unit bench: cds sample and hold over three frames

.options gmin=1e-15 reltol=1e-4

* supply and references
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vcm vcm_src 0 0.8
Rcm vcm_src vcm 10k

* follower sink bias, stands in for the tia_bias unit diode
Ibsf 0 vbsf 100n
XND vbsf vbsf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator output, steps of 0, 0.3 and 0.6 V over the window
* The 100 kOhm and 0.55 pF stand in for the OTA output and the integrator load,
* so the sample switch sees a source that is neither ideal nor fast.
Vint int_src 0 pwl(0 0.8 16u 0.8 96u 0.8 100u 0.8 100.5u 0.8
+ 116u 0.8 196u 1.1 200u 1.1 200.5u 0.8
+ 216u 0.8 296u 1.4 300u 1.4 300.5u 0.8 310u 0.8)
Rint int_src in 100k
Cint in 0 0.55p

* logic phases, 100 us frame, through the macro's line drivers
Vsmp smp_q 0 pulse(0 {vdd} 8u 1n 1n 88u 100u)
Vcds cds_q 0 pulse(0 {vdd} 8u 1n 1n 8u 100u)
XDR1 smp_q 0 0 vdd vdd smp sky130_fd_sc_hd__buf_4
XDR2 cds_q 0 0 vdd vdd cds sky130_fd_sc_hd__buf_4

XSH in out vcm smp cds vbsf vdd 0 tia_sh
Cload out 0 2p

.control
set num_threads=1
save v(in) v(out) v(xsh.gate) i(vsup) v(vdd) v(smp) v(xsh.pre) v(xsh.trackb)
tran 5n 310u

* A failed meas keeps what its vector held before, so every figure starts as a
* sentinel that the check below catches.
set figures = ( clamp0 clamp1 clamp2 held0 held1 held2 gate_clamp0 gate_clamp2
+ gate_held0 gate_held2 start0 start1 start2 end0 end1 end2
+ release0 late2 last0 last1 last2 isup headroom smp_rise pre_fall track_on )
foreach name $figures
  let $name = 1e30
end

* clamp level, held level and input at both sampling edges
meas tran clamp0 avg v(out) from=15u to=15.9u
meas tran clamp1 avg v(out) from=115u to=115.9u
meas tran clamp2 avg v(out) from=215u to=215.9u
meas tran held0 find v(out) at=98u
meas tran held1 find v(out) at=198u
meas tran held2 find v(out) at=298u
meas tran gate_clamp0 find v(xsh.gate) at=15.9u
meas tran gate_clamp2 find v(xsh.gate) at=215.9u
meas tran gate_held0 find v(xsh.gate) at=98u
meas tran gate_held2 find v(xsh.gate) at=298u
meas tran start0 find v(in) at=15.9u
meas tran start1 find v(in) at=115.9u
meas tran start2 find v(in) at=215.9u
meas tran end0 find v(in) at=97u
meas tran end1 find v(in) at=197u
meas tran end2 find v(in) at=297u

* clamp release, 0.5 us after cds falls in the flat frame
* The ramped frames are left out because the plate lags int through the sample
* switch, by 0.5 mV at slow, which would read as release charge.
meas tran release0 find v(xsh.gate) at=16.5u

* settling after the sample edge and droop over the hold
meas tran late2 find v(out) at=300u
meas tran last0 find v(out) at=108u
meas tran last1 find v(out) at=208u
meas tran last2 find v(out) at=308u

* supply over the middle frame, lowest sink drain
meas tran isup avg i(vsup) from=100u to=200u
meas tran headroom min v(out) from=0u to=310u

* plate precharge in the middle frame, ended before the sample switch closes
meas tran supply avg v(vdd) from=100u to=200u
let half_supply = supply/2
set threshold = "$&half_supply"
meas tran smp_rise when v(smp)=$threshold rise=2
meas tran pre_fall when v(xsh.pre)=$threshold fall=2
meas tran track_on when v(xsh.trackb)=$threshold fall=2

let total = 0
foreach name $figures
  let total = total + abs($name)
end
if total > 1e29
  echo "sh.measure = failed"
  quit 1
end

let step0 = held0 - clamp0
let step1 = held1 - clamp1
let step2 = held2 - clamp2
let in_step0 = end0 - start0
let gain_300 = (step1 - step0) / (end1 - start1 - in_step0)
let gain_600 = (step2 - step0) / (end2 - start2 - in_step0)
let gain_mean = (gain_300 + gain_600) / 2
let gain_spread_pct = 100 * abs(gain_300 - gain_600) / gain_mean
let gate_step0 = gate_held0 - gate_clamp0
let gate_step2 = gate_held2 - gate_clamp2
let k_600 = (gate_step2 - gate_step0) / (end2 - start2 - in_step0)
let a_sf_600 = (step2 - step0) / (gate_step2 - gate_step0)
let pedestal_mv = 1000 * step0
let release_mv = 1000 * a_sf_600 * (release0 - gate_clamp0)
let settle_mv = 1000 * abs(held2 - late2)
let droop_0_mv = 1000 * (held0 - last0)
let droop_300_mv = 1000 * (held1 - last1)
let droop_600_mv = 1000 * (held2 - last2)
let supply_ua = -1e6 * isup
let precharge_ns = 1e9 * (pre_fall - smp_rise)
let precharge_gap_ns = 1e9 * (track_on - pre_fall)
let sink_headroom = headroom

echo "gmin = 1e-15"
print gain_300 gain_600
echo "gain = $&gain_300"
print gain_spread_pct k_600 a_sf_600
print pedestal_mv release_mv settle_mv
print droop_0_mv droop_300_mv droop_600_mv
print supply_ua sink_headroom
print precharge_ns precharge_gap_ns
.endc

.end
