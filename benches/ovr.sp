overload detector thresholds and response
* Frame n starts at 20 us + n x 100 us, phases from the bench. Each int is driven through
* 10 kOhm into 1 pF, the OTA output's load. In frame 2 int1 ramps slowly through the high
* threshold while the clamp holds, int2 through it inside the window and int3 down
* through the low threshold, and int4 rises at 62.5 mV/us (2.5 nA into Cint) through the
* high threshold inside the window. In frame 3 int1 rises from 0.7 V at 62.5 mV/us while
* the clamp holds and int3 falls at 6.25 mV/us (-250 pA). Each threshold is read as the
* level of int at the flag, so it contains the delay of the flag on its ramp.

.include ../ip/tia_ovr.spice
.include phases.inc

Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

XREF vdd 0 iref tia_ref
XBIAS vdd 0 iref vbn vbnc vbp vbpc vbc vbsf vbo tia_bias
XOVR vdd 0 vcm int1 int2 int3 int4 rst mid smp cds ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4
+ over1 over2 over3 over4 vbo tia_ovr

* int sources
Vi1 src1 0 pwl(0 0.6 229u 0.6 229.5u 0.72 240.5u 0.86 241u 0.6 329.5u 0.7 331.5u 0.825 333u 0.6)
Vi2 src2 0 pwl(0 0.6 241u 0.6 242u 1.0 319u {vdd - 0.2} 320u 0.6)
Vi3 src3 0 pwl(0 0.6 241u 0.6 242u 0.55 319u 0.1 320u 0.6 341u 0.6 342u 0.45 402u 0.075 403u 0.6)
Vi4 src4 0 pwl(0 0.6 279u 0.6 280u 1.0 {280u + (vdd - 1.0)/62.5e3} {vdd} 319u {vdd} 320u 0.6)
Ri1 src1 int1 10k
Ri2 src2 int2 10k
Ri3 src3 int3 10k
Ri4 src4 int4 10k
Ci1 int1 0 1p
Ci2 int2 0 1p
Ci3 int3 0 1p
Ci4 int4 0 1p

* T-switch gates
Cts1 ts1 0 12f
Cts2 ts2 0 12f
Cts3 ts3 0 12f
Cts4 ts4 0 12f
Ctm1 tm1 0 3f
Ctm2 tm2 0 3f
Ctm3 tm3 0 3f
Ctm4 tm4 0 3f

.options gmin=1e-15 klu
.control
set num_threads=1
echo "gmin = 1e-15"
save int1 int2 int3 int4 over1 over2 over3 over4 tm1 tm4 vdd vcm
tran 0.05u 420u uic
let supply = mean(v(vdd))
let level = supply/2

* flag times, each from a sentinel
let t_early = 1e30
let t_late = 1e30
let t_low = 1e30
let t_fast = 1e30
let t_early_fast = 1e30
let t_low_slow = 1e30
let t_tm = 1e30
meas tran t_early when v(over1)=$&level rise=1 from=229u to=241u
meas tran t_late when v(over2)=$&level rise=1 from=241u to=320u
meas tran t_low when v(over3)=$&level rise=1 from=241u to=320u
meas tran t_fast when v(over4)=$&level rise=1 from=280u to=320u
meas tran t_early_fast when v(over1)=$&level rise=1 from=329u to=333u
meas tran t_low_slow when v(over3)=$&level rise=1 from=341u to=403u
meas tran t_tm when v(tm4)=$&level fall=1 from=280u to=320u
let times = vector(7)
let times[0] = t_early
let times[1] = t_late
let times[2] = t_low
let times[3] = t_fast
let times[4] = t_early_fast
let times[5] = t_low_slow
let times[6] = t_tm
if vecmax(times) > 1e29
  echo "ovr.measure = failed (a flag never rose: $&times)"
  quit 1
end

* thresholds, as the level of int at each flag
meas tran vh_early_v find v(int1) at=$&t_early
meas tran vh_late_v find v(int2) at=$&t_late
meas tran vl_v find v(int3) at=$&t_low
meas tran vcm_v find v(vcm) at=$&t_late
let vh_early_mv = 1e3*(vh_early_v - vcm_v)
echo "vh_early_mv = $&vh_early_mv"
echo "vh_late_v = $&vh_late_v"
echo "vl_v = $&vl_v"
let vh_late_supply_v = supply - vh_late_v
echo "vh_late_supply_v = $&vh_late_supply_v"

* response to 2.5 nA and -250 pA of electrode current, from the moment the ramp passes
* the threshold that the slow ramps found; the largest of the two 2.5 nA cases is judged
let t_cross = 280e-6 + (vh_late_v - 1.0)/62.5e3
let response_us = 1e6*(t_fast - t_cross)
let t_cross_early = 329.5e-6 + (vh_early_v - 0.7)/62.5e3
let response_early_us = 1e6*(t_early_fast - t_cross_early)
let t_cross_low = 342e-6 + (0.45 - vl_v)/6.25e3
let response_low_us = 1e6*(t_low_slow - t_cross_low)
let s3_delay_us = 1e6*(t_tm - t_fast)
echo "response_us = $&response_us"
echo "response_early_us = $&response_early_us"
echo "response_low_us = $&response_low_us"
echo "s3_delay_us = $&s3_delay_us"
let response_max_us = max(response_us, response_early_us)
echo "response_max_us = $&response_max_us"
.endc
.end
