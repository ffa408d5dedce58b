loop stability of channel 1, reset, integrating and parked, with the sample-and-hold attached
* The loop is broken at channel 1's inverting input with a zero-volt probe (Tian's
* double injection). The 100 GOhm resistors across Cint give the integrating state an
* operating point and sit far below the loop's crossover. Vshift sets channel 1's
* output level without a current through its resistor. The halves are the schematic's,
* because the probe needs channel 1's input gates on a node of their own.

.include ../ip/tia_ota.spice
.include ../ip/tia_int.spice

Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

Vrst rst_src 0 {vdd}
Rrst rst_src rst 1k
Vmid mid_src 0 0
Rmid mid_src mid 1k
Vsmp smp_src 0 {vdd}
Rsmp smp_src smp 1k
Vcds cds_src 0 {vdd}
Rcds cds_src cds 1k
Vts1 ts1_src 0 {vdd}
Rts1 ts1_src ts1 1k
Vtm1 tm1_src 0 0
Rtm1 tm1_src tm1 1k

XREF vdd 0 iref tia_ref
XBIAS vdd 0 iref vbn vbnc vbp vbpc vbc vbsf vbo tia_bias
XOTA vdd 0 vcm inn1 el2 el3 el4 int1 int2 int3 int4 vbn vbnc vbp vbpc vbc tia_ota
XI1 el1 int1 vcm rst ts1 tm1 vdd 0 tia_int
XI2 el2 int2 vcm rst rst mid vdd 0 tia_int
XI3 el3 int3 vcm rst rst mid vdd 0 tia_int
XI4 el4 int4 vcm rst rst mid vdd 0 tia_int
XSH1 int1 out1 vcm smp cds vbsf vdd 0 tia_sh
XSH2 int2 out2 vcm smp cds vbsf vdd 0 tia_sh
XSH3 int3 out3 vcm smp cds vbsf vdd 0 tia_sh
XSH4 int4 out4 vcm smp cds vbsf vdd 0 tia_sh

* probe
Vprobe inn1 el1 dc 0 ac 1
Iprobe 0 inn1 dc 0 ac 0

* electrodes, wire loads and output lines
Iel1 el1 0 dc 0
Ce1 el1 0 1p
Ce2 el2 0 1p
Ce3 el3 0 1p
Ce4 el4 0 1p
Cw1 inn1 0 5f
Cw2 el2 0 5f
Cw3 el3 0 5f
Cw4 el4 0 5f
Cl1 out1 0 2p
Cl2 out2 0 2p
Cl3 out3 0 2p
Cl4 out4 0 2p
Rdc1 el1 shift1 100g
Vshift int1 shift1 dc 0
Rdc2 el2 int2 100g
Rdc3 el3 int3 100g
Rdc4 el4 int4 100g

* cint and the start-level capacitor at this corner
Vcap cap_a 0 dc 0 ac 1
XCAP cap_a 0 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27
Vcapx capx_a 0 dc 0 ac 1
XCAPX capx_a 0 sky130_fd_pr__cap_mim_m3_1 w=2.72 l=2.72

.options gmin=1e-15
.control
set num_threads=1
echo "gmin = 1e-15"

* supply level for the switch lines, because {vdd} is not known inside .control
op
let supply = v(vsup)
set supply = "$&supply"

* start level and the full-scale level after 94 us at 250 pA
ac lin 1 1meg 1meg
let cint = mean(-imag(i(Vcap))/(2*pi*frequency))
let cx = mean(-imag(i(Vcapx))/(2*pi*frequency))
let start_shift = -0.8*cx/cint
let mid_shift = start_shift + 125e-12*94e-6/cint
let fs_shift = start_shift + 250e-12*94e-6/cint
let start_level = 0.8 + start_shift
let fs_level = 0.8 + fs_shift
let cint_ff = cint*1e15
echo "cint_ff = $&cint_ff"
echo "start_level_v = $&start_level"
echo "fs_level_v = $&fs_level"
set shift_0 = "$&start_shift"
set shift_1 = "$&mid_shift"
set shift_2 = "$&fs_shift"

* reset state
ac dec 20 1 1g
let vf1 = v(inn1)
let vr1 = v(el1)
set first = $curplot
alter Vprobe ac = 0
alter Iprobe ac = 1
ac dec 20 1 1g
let iv2 = i(Vprobe)
let tv = -{$first}.vr1/{$first}.vf1
let ti = iv2/(1 - iv2)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_reset when loop_db=0 fall=1
meas ac ph_reset find loop_ph at=fc_reset
let pm_reset_deg = 180 + ph_reset
let fc_reset_khz = fc_reset/1e3
echo "pm_reset_deg = $&pm_reset_deg"
echo "fc_reset_khz = $&fc_reset_khz"

* integrating state at the start level, mid scale and full scale
alter Vrst dc = 0
alter Vmid dc = $supply
alter Vts1 dc = 0
alter Vtm1 dc = $supply
set pm_worst = 180
set a0_worst = 1000
foreach level 0 1 2
  if $level = 0
    alter Vshift dc = $shift_0
  end
  if $level = 1
    alter Vshift dc = $shift_1
  end
  if $level = 2
    alter Vshift dc = $shift_2
  end
  alter Vprobe ac = 1
  alter Iprobe ac = 0
  ac dec 20 1 1g
  let vf1 = v(inn1)
  let vr1 = v(el1)
  let a_lf = abs(v(int1)/v(inn1))
  meas ac a_dc find a_lf at=1
  let a0 = db(a_dc)
  set first = $curplot
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 20 1 1g
  let iv2 = i(Vprobe)
  let tv = -{$first}.vr1/{$first}.vf1
  let ti = iv2/(1 - iv2)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac fc_int when loop_db=0 fall=1
  meas ac ph_int find loop_ph at=fc_int
  let pm_here = 180 + ph_int
  let fc_int_khz = fc_int/1e3
  let a0_here = {$first}.a0
  echo "a0_db_level$level = $&a0_here"
  echo "pm_integrate_level$level = $&pm_here"
  echo "fc_khz_level$level = $&fc_int_khz"
  if $&pm_here < $pm_worst
    set pm_worst = "$&pm_here"
  end
  if $&a0_here < $a0_worst
    set a0_worst = "$&a0_here"
  end
end
echo "pm_integrate_deg = $pm_worst"
echo "a0_min_db = $a0_worst"

* parked at R(S1 + S2) of 1 to 200 MOhm
* The electrode current puts 5 mV across S1 and S2, so they stay linear and R, read as
* voltage over current, is also their small-signal resistance. With the 0.4 V of a real
* park they saturate and feed int back far less.
alter Vshift dc = 0
alter Vtm1 dc = 0
set targets = ( 1e6 3e6 10e6 50e6 200e6 )
set labels = ( _1meg _3meg _10meg _50meg _200meg )
set gate_low = 0.6
set pm_parked = 180

* gate range
alter Iel1 dc = 5n
alter Vts1 dc = $gate_low
op
let r_now = (v(int1) - v(el1))/@m.xi1.xs2.msky130_fd_pr__nfet_01v8[id]
set r_low = "$&r_now"
alter Vts1 dc = $supply
op
let r_now = (v(int1) - v(el1))/@m.xi1.xs2.msky130_fd_pr__nfet_01v8[id]
set r_found = "$&r_now"
set gate = $supply

foreach index 1 2 3 4 5
  set target = $targets[$index]
  set label = $labels[$index]
  let current = 5e-3/$target
  set current = "$&current"
  alter Iel1 dc = $current

  * gate search
  let f_a = ln($r_low/$target)
  let f_b = ln($r_found/$target)
  if f_a <= 0 | f_b >= 0
    echo "stability.measure = failed (R from $r_found to $r_low Ohm does not bracket $target Ohm)"
    quit 1
  end
  set f_a = "$&f_a"
  set f_b = "$&f_b"
  set gate_a = $gate_low
  set gate_b = $gate
  set side = 0
  set steps = 0
  set found = 0
  while $found = 0
    let gate = $gate_b - $f_b*($gate_b - $gate_a)/($f_b - $f_a)
    set gate = "$&gate"
    alter Vts1 dc = $gate
    op
    let r_now = (v(int1) - v(el1))/@m.xi1.xs2.msky130_fd_pr__nfet_01v8[id]
    let f_now = ln(r_now/$target)
    let steps = $steps + 1
    set steps = "$&steps"
    if abs(f_now) < 0.01 | steps >= 30
      set found = 1
    else
      if f_now > 0
        set gate_a = $gate
        set f_a = "$&f_now"
        if $side = 1
          let f_b = $f_b/2
          set f_b = "$&f_b"
        end
        set side = 1
      else
        set gate_b = $gate
        set f_b = "$&f_now"
        if $side = 2
          let f_a = $f_a/2
          set f_a = "$&f_a"
        end
        set side = 2
      end
    end
  end
  let int_now = v(int1)
  if abs(f_now) > ln(1.1) | int_now < 0.45 | int_now > 1.2
    echo "stability.measure = failed (R of $&r_now Ohm for $target Ohm with int1 at $&int_now V after $steps op runs)"
    quit 1
  end
  set r_found = "$&r_now"

  * margin at this gate level
  alter Vprobe ac = 1
  alter Iprobe ac = 0
  ac dec 20 1 1g
  let vf1 = v(inn1)
  let vr1 = v(el1)
  set first = $curplot
  alter Vprobe ac = 0
  alter Iprobe ac = 1
  ac dec 20 1 1g
  let iv2 = i(Vprobe)
  let tv = -{$first}.vr1/{$first}.vf1
  let ti = iv2/(1 - iv2)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  let fc_park = -1
  let ph_park = 1e30
  meas ac fc_park when loop_db=0 fall=1
  meas ac ph_park find loop_ph at=fc_park
  if fc_park < 0 | ph_park > 1e29
    echo "stability.measure = failed (no crossover parked at $r_found Ohm)"
    quit 1
  end
  let pm_here = 180 + ph_park
  let fc_park_khz = fc_park/1e3
  echo "r_parked$label = $r_found"
  echo "ts_parked$label = $gate"
  echo "pm_parked$label = $&pm_here"
  echo "fc_khz_parked$label = $&fc_park_khz"
  if $target >= 10e6
    if $&pm_here < $pm_parked
      set pm_parked = "$&pm_here"
    end
  end
  alter Vprobe ac = 1
  alter Iprobe ac = 0
end
echo "pm_parked_deg = $pm_parked"
alter Iel1 dc = 0
alter Vts1 dc = 0
alter Vtm1 dc = $supply

* shared mirror with channel 1 cut off
* A probe offset of -1.5 V drives channel 1's loop into its top rail, so its input gate
* ends well below vcm, as it does once an overranged int has saturated.
alter Vshift dc = 0
op
let mirror_on = @m.xota.xms0.msky130_fd_pr__nfet_01v8[id]
set mirror_on = "$&mirror_on"
alter Vprobe dc = -1.5
op
let mirror_cut = @m.xota.xms0.msky130_fd_pr__nfet_01v8[id]
let mirror_on = $mirror_on
let cut_gate_v = v(inn1)
if mirror_on <= 0 | cut_gate_v > 0.7
  echo "stability.measure = failed (mirror $&mirror_on A, cut-off gate at $&cut_gate_v V)"
  quit 1
end
let mirror_cut_pct = 100*mirror_cut/mirror_on
echo "cut_gate_v = $&cut_gate_v"
echo "mirror_cut_pct = $&mirror_cut_pct"
.endc
.end
