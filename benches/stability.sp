loop stability of channel 1, reset and integrating, with the sample-and-hold attached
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

XREF vdd 0 iref tia_ref
XBIAS vdd 0 iref vbn vbnc vbp vbpc vbc vbsf vbo tia_bias
XOTA vdd 0 vcm inn1 el2 el3 el4 int1 int2 int3 int4 vbn vbnc vbp vbpc vbc tia_ota
XI1 el1 int1 vcm rst rst mid vdd 0 tia_int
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
