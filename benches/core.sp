loop stability of the four channels of the drawn core, reset and integrating
* tools/core_bench.py puts the kit header, the core's netlist with every channel's input
* gates moved onto probe<k>, and the schematic bias and hold blocks ahead of this deck.
* Each loop is broken between its summing node and its gates (Tian's double injection)
* while the other three stay closed. The 100 GOhm resistors across Cint give the
* integrating state an operating point, and Vshift<k> sets each output level.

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
* the t-switch lines of all four channels follow rst and mid
XCORE vdd 0 vcm el1 el2 el3 el4 int1 int2 int3 int4 rst
+ rst rst rst rst mid mid mid mid vbn vbnc vbp vbpc vbc
+ probe1 probe2 probe3 probe4 tia_core
XSH1 int1 out1 vcm smp cds vbsf vdd 0 tia_sh
XSH2 int2 out2 vcm smp cds vbsf vdd 0 tia_sh
XSH3 int3 out3 vcm smp cds vbsf vdd 0 tia_sh
XSH4 int4 out4 vcm smp cds vbsf vdd 0 tia_sh

* probes
Vprobe1 probe1 el1 dc 0 ac 0
Iprobe1 0 probe1 dc 0 ac 0
Vprobe2 probe2 el2 dc 0 ac 0
Iprobe2 0 probe2 dc 0 ac 0
Vprobe3 probe3 el3 dc 0 ac 0
Iprobe3 0 probe3 dc 0 ac 0
Vprobe4 probe4 el4 dc 0 ac 0
Iprobe4 0 probe4 dc 0 ac 0

* electrodes, output lines and dc paths
Ce1 el1 0 1p
Ce2 el2 0 1p
Ce3 el3 0 1p
Ce4 el4 0 1p
Cl1 out1 0 2p
Cl2 out2 0 2p
Cl3 out3 0 2p
Cl4 out4 0 2p
Rdc1 el1 shift1 100g
Rdc2 el2 shift2 100g
Rdc3 el3 shift3 100g
Rdc4 el4 shift4 100g
Vshift1 int1 shift1 dc 0
Vshift2 int2 shift2 dc 0
Vshift3 int3 shift3 dc 0
Vshift4 int4 shift4 dc 0

.options gmin=1e-15
.control
set num_threads=1
echo "gmin = 1e-15"

* supply level for the switch lines, because {vdd} is not known inside .control
op
let supply = v(vsup)
set supply = "$&supply"

* The first state is the reset. The others integrate with int at the start level, at
* mid scale and at the highest full-scale level of any corner (fast, cap low), each
* given as its shift from vcm.
set names = ( reset level0 level1 level2 )
set shifts = ( 0 -0.3 0.05 0.36 )
set tag = _ch

foreach state 1 2 3 4
  set name = $names[$state]
  set shift = $shifts[$state]
  if $state = 1
    alter Vrst dc = $supply
    alter Vmid dc = 0
  else
    alter Vrst dc = 0
    alter Vmid dc = $supply
  end
  foreach ch 1 2 3 4
    alter Vshift$ch dc = $shift
  end

  foreach ch 1 2 3 4
    alter Vprobe$ch ac = 1
    ac dec 20 1 1g
    let vf = v(probe$ch)
    let vr = v(el$ch)
    set first = $curplot
    alter Vprobe$ch ac = 0
    alter Iprobe$ch ac = 1
    ac dec 20 1 1g
    let iv = i(Vprobe$ch)
    alter Iprobe$ch ac = 0
    let tv = -{$first}.vr/{$first}.vf
    let ti = iv/(1 - iv)
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    let fc = -1
    let phase = 1e3
    meas ac fc when loop_db=0 fall=1
    meas ac phase find loop_ph at=fc
    let margin = 180 + phase
    let fc_khz = fc/1e3
    if fc > 0
      echo "pm_$name$tag$ch = $&margin"
      echo "fc_khz_$name$tag$ch = $&fc_khz"
    else
      echo "core: no crossover for $name on channel $ch"
    end
  end
end
.endc
.end
