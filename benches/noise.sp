input-referred noise of channel 1 over one cds frame
* The figure is an estimate built from .noise runs plus kT/C terms, because ngspice
* has no periodic noise analysis. Every term is printed and in_rms_pa is their root
* sum of squares. The resistors across Cint (t_int / C_int, noiseless) only give the
* integrating state an operating point.


* KLU returns wrong .noise results, so the sparse solver is selected
.options sparse gmin=1e-15

* supply and references
Vsup vsup 0 {vdd}
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

* integrating state: clamp released, hold tracking int
Vrst rst_src 0 0
Rrst rst_src rst 1k
Vmid mid_src 0 {vdd}
Rmid mid_src mid 1k
Vsmp smp_src 0 {vdd}
Rsmp smp_src smp 1k
Vcds cds_src 0 0
Rcds cds_src cds 1k

XREF vdd 0 iref tia_ref
XBIAS vdd 0 iref vbn vbnc vbp vbpc vbc vbsf vbo tia_bias
XCORE vdd 0 vcm el1 el2 el3 el4 int1 int2 int3 int4 rst rst rst rst rst mid mid mid mid vbn vbnc vbp vbpc vbc tia_core
XSH1 int1 out1 vcm smp cds vbsf vdd 0 tia_sh
XSH2 int2 out2 vcm smp cds vbsf vdd 0 tia_sh
XSH3 int3 out3 vcm smp cds vbsf vdd 0 tia_sh
XSH4 int4 out4 vcm smp cds vbsf vdd 0 tia_sh

* follower gates at the clamp level
* With the clamp open the gates have no dc path. At fast with a 1.62 V supply the
* operating point left them near 0.36 V, with the follower off and its sink in triode.
* These resistors give the gates the level that the clamp leaves at the release. Their
* ac value keeps them open in the ac and noise runs, and they make no noise.
Rgate1 xsh1.gate vcm 1meg ac=1e18 noisy=0
Rgate2 xsh2.gate vcm 1meg ac=1e18 noisy=0
Rgate3 xsh3.gate vcm 1meg ac=1e18 noisy=0
Rgate4 xsh4.gate vcm 1meg ac=1e18 noisy=0

* shared-line loads as in tia_afe
CB1 vbn 0 20f
CB2 vbnc 0 20f
CB3 vbp 0 20f
CB4 vbpc 0 20f
CB5 vbc 0 20f
CB6 vbsf 0 20f

* electrodes and output lines
Iel1 el1 0 dc 0 ac 1
Iel2 el2 0 dc 0
Iel3 el3 0 dc 0
Iel4 el4 0 dc 0
Ce1 el1 0 1p
Ce2 el2 0 1p
Ce3 el3 0 1p
Ce4 el4 0 1p
Cl1 out1 0 2p
Cl2 out2 0 2p
Cl3 out3 0 2p
Cl4 out4 0 2p

* dc paths across cint
.param rf = 2.05g
Rf1 el1 int1 {rf} noisy=0
Rf2 el2 int2 {rf} noisy=0
Rf3 el3 int3 {rf} noisy=0
Rf4 el4 int4 {rf} noisy=0

* cint, hold and plate capacitors at this corner
Vcint cint_a 0 dc 0 ac 1
XCINT cint_a 0 sky130_fd_pr__cap_mim_m3_1 w=4.27 l=4.27
Vchold chold_a 0 dc 0 ac 1
XCHOLD chold_a 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
Vcplate cplate_a 0 dc 0 ac 1
XCPLATE cplate_a 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* circuit temperature
Btemp temp_c 0 v=temper

.control
set num_threads=1
echo "gmin = 1e-15"
set t_int = 80e-6
set rf = 2.05e9
set figures = ( gate_v kt cint chold cplate csum k_hold k_asf f_loop v_release v_sample i_band v_follower_sq )
foreach name $figures
  set $name = 0
end

* temperature and capacitors
op
let temp_c = v(temp_c)
let kt = 1.380649e-23*(temp_c + 273.15)
echo "temp_c = $&temp_c"
let vdd_level = v(vsup)
set kt = "$&kt"
set vdd_level = "$&vdd_level"
let gate_v = v(xsh1.gate)
let gate_offset = abs(v(xsh1.gate) - v(vcm))
set gate_v = "$&gate_v"
if gate_offset > 1e-3
  echo "noise.gate_level = failed"
  quit 1
end
ac lin 1 1meg 1meg
let cint = mean(-imag(i(Vcint))/(2*pi*frequency))
let chold = mean(-imag(i(Vchold))/(2*pi*frequency))
let cplate = mean(-imag(i(Vcplate))/(2*pi*frequency))
set cint = "$&cint"
set chold = "$&chold"
set cplate = "$&cplate"

* summing-node capacitance, hold divider and buffer gain at 10 kHz
* C_sum is what is left of the electrode current once Cint and the resistor have
* taken their share, so the summing node is solved by KCL rather than probed.
ac lin 1 10k 10k
let omega = 2*pi*frequency
let y_fb = 1/$rf + j(omega*$cint)
let y_sum = (-1 - (v(el1) - v(int1))*y_fb)/v(el1)
let csum = mean(imag(y_sum)/omega)
let k_hold = mean(abs(v(xsh1.gate)/v(int1)))
let k_asf = mean(abs(v(out1)/v(int1)))
set csum = "$&csum"
set k_hold = "$&k_hold"
set k_asf = "$&k_asf"

* closed-loop bandwidth of the integrating loop
ac dec 20 1 100meg
let closed = abs(v(int1))*sqrt(1/$rf^2 + (2*pi*frequency*$cint)^2)
let f_loop = 0
meas ac f_loop when closed=0.7071 fall=1
set f_loop = "$&f_loop"

* wideband noise at int while tracking, 5 kHz up
* The band below 5 kHz belongs to the in-band term, so it is left out here. Above it
* the two samples, 80 us apart, add as independent, and the resistor's corner at
* 1 / (2 pi t_int) no longer shapes the response.
noise v(int1) Iel1 dec 20 5k 100meg
let v_sample = onoise_total
set v_sample = "$&v_sample"

* in-band noise after cds, window-weighted up to 5 kHz
noise v(int1) Iel1 dec 100 1 5k
setplot previous
let x = pi*frequency*$t_int
let window = (sin(x)/x)^2
let band = integ(inoise_spectrum^2*window)
let i_band = sqrt(vecmax(band))
set i_band = "$&i_band"

* wideband noise at int with the clamp closed
* The release sample is taken in this state, where the clamped hold capacitor adds
* to C_L and narrows the loop.
alter Vcds dc = $vdd_level
noise v(int1) Iel1 dec 20 5k 100meg
let v_release = onoise_total
set v_release = "$&v_release"

* follower and sink at the clamp level
* The clamp switches are taken out of the output noise because their kT/C is its
* own term.
noise v(out1) Iel1 dec 20 1 100meg 1
let v_clamp_sw = sqrt("onoise_total.m.xsh1.xnc.msky130_fd_pr__nfet_01v8"^2
+ + "onoise_total.m.xsh1.xpc.msky130_fd_pr__pfet_01v8"^2)
let v_follower_sq = onoise_total^2 - v_clamp_sw^2
set v_follower_sq = "$&v_follower_sq"

* Every measured quantity must be positive. A failed meas or analysis leaves zero,
* or nan, behind and the run stops here instead of printing a sum.
set values = ( $gate_v $kt $cint $chold $cplate $csum $k_hold $k_asf $f_loop $v_release $v_sample $i_band $v_follower_sq )
foreach value $values
  let good = 0
  let good = $value > 0
  if good = 0
    echo "noise.measure = failed"
    quit 1
  end
end

* terms in pA
let cint = $cint
let t_int = $t_int
let gain = $k_asf*t_int/cint
let loop_pa = 1e12*sqrt($v_release^2 + $v_sample^2)*cint/t_int
let ktc_clamp_pa = 1e12*sqrt($kt/$chold)*cint/t_int
* The sample switch opens onto the plate node, which holds the plate capacitor and
* the hold capacitor in series with the gate, so its kT/C is taken on that node.
let c_node = $cplate + $chold*(1 - $k_hold)
let ktc_sample_pa = 1e12*sqrt($kt/c_node)*cint/t_int
let inband_pa = 1e12*$i_band
let follower_pa = 1e12*sqrt(2*$v_follower_sq)/gain
let tau = 1/(2*pi*$f_loop)
let reset_full_pa = 1e12*sqrt($kt*$csum)/t_int
let reset_residual_pa = reset_full_pa*exp(-13e-6/tau)

let in_rms_pa = sqrt(loop_pa^2 + ktc_clamp_pa^2 + ktc_sample_pa^2 + inband_pa^2
+ + follower_pa^2 + reset_residual_pa^2)

let cint_ff = 1e15*cint
let chold_ff = 1e15*$chold
let cplate_ff = 1e15*$cplate
let csum_pf = 1e12*$csum
let tau_us = 1e6*tau
let gain_mv_pa = 1e-9*gain
let v_release_uv = 1e6*$v_release
let v_sample_uv = 1e6*$v_sample
let v_follower_uv = 1e6*sqrt($v_follower_sq)
echo "gate_v = $gate_v"
echo "cint_ff = $&cint_ff"
echo "chold_ff = $&chold_ff"
echo "cplate_ff = $&cplate_ff"
echo "csum_pf = $&csum_pf"
echo "k_hold = $k_hold"
echo "k_asf = $k_asf"
echo "gain_mv_pa = $&gain_mv_pa"
echo "tau_us = $&tau_us"
echo "v_release_uv = $&v_release_uv"
echo "v_sample_uv = $&v_sample_uv"
echo "v_follower_uv = $&v_follower_uv"
echo "loop_pa = $&loop_pa"
echo "ktc_clamp_pa = $&ktc_clamp_pa"
echo "ktc_sample_pa = $&ktc_sample_pa"
echo "inband_pa = $&inband_pa"
echo "follower_pa = $&follower_pa"
echo "reset_full_pa = $&reset_full_pa"
echo "reset_residual_pa = $&reset_residual_pa"
echo "in_rms_pa = $&in_rms_pa"
.endc

.end
