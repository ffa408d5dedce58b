reference start-up from a 10 us and a 1 ms supply ramp
* Two references with their own bias blocks and supplies share the run. The settle time
* runs from the end of each ramp until iref stays within 5% of its final value. A
* reference that never starts gets the rest of the run as its settle time.
.param tra=10u trb=1m
Va sa 0 pwl(0 0 {tra} {vdd})
Ra sa vdda 1
Xa vdda 0 ia tia_ref
Vma ia la 0
XBa vdda 0 la vbna vbnca vbpa vbpca vbca vbsfa vboa tia_bias
Vb sb 0 pwl(0 0 {trb} {vdd})
Rb sb vddb 1
Xb vddb 0 ib tia_ref
Vmb ib lb 0
XBb vddb 0 lb vbnb vbncb vbpb vbpcb vbcb vbsfb vbob tia_bias
.control
set num_threads=1
save i(Va) i(Vb) i(Vma) i(Vmb) @m.xa.xms1.msky130_fd_pr__nfet_01v8[id] @m.xb.xms1.msky130_fd_pr__nfet_01v8[id] @m.xa.xms2.msky130_fd_pr__nfet_01v8[id] @m.xb.xms2.msky130_fd_pr__nfet_01v8[id]
* 1 us largest step: the settle time is read to within about 1 us
tran 0.5u 1.4m 0 1u uic
let ta = 10u
let tb = 1m
let tend = time[length(time) - 1]
let ira = i(Vma)
let irb = i(Vmb)
let n = length(time) - 1
let ifa = ira[n]
let ifb = irb[n]
* 1 where iref is outside the 5 % band; the largest (flag x time) is the last time outside
let bada = abs(ira - ifa) gt 0.05*abs(ifa)
let badb = abs(irb - ifb) gt 0.05*abs(ifb)
let sa = vecmax(bada*time) - ta
let sb = vecmax(badb*time) - tb
if sa < 0
  let sa = 0
end
if sb < 0
  let sb = 0
end
if ifa < 10n
  echo "startup: ERROR reference on the 10 us ramp never started"
  let sa = tend - ta
end
if ifb < 10n
  echo "startup: ERROR reference on the 1 ms ramp never started"
  let sb = tend - tb
end
let settle_us = 1e6*max(sa, sb)
let settle_10us_ramp_us = 1e6*sa
let settle_1ms_ramp_us = 1e6*sb
let iref_na = 1e9*ifa
let iref_1ms_ramp_na = 1e9*ifb
let sua = -i(Va)
let sub = -i(Vb)
let supply_ua = 1e6*max(sua[n], sub[n])
let ssa = abs(@m.xa.xms1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xa.xms2.msky130_fd_pr__nfet_01v8[id])
let ssb = abs(@m.xb.xms1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xb.xms2.msky130_fd_pr__nfet_01v8[id])
let startup_na = 1e9*max(ssa[n], ssb[n])
print settle_us settle_10us_ramp_us settle_1ms_ramp_us iref_na iref_1ms_ramp_na startup_na supply_ua
.endc
.end
