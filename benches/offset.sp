electrode potential against vcm while integrating at zero current
* One mismatch sample a run. The electrode is read 30 us after the reset opens.

.include phases.inc

* The supply rises in 1 us, because a 10 us ramp can cost the solver minutes of
* small steps while the supply is below a threshold voltage.
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

XREF vdd 0 iref tia_ref
XBIAS vdd 0 iref vbn vbnc vbp vbpc vbc vbsf vbo tia_bias
XCORE vdd 0 vcm el1 el2 el3 el4 int1 int2 int3 int4 rst rst rst rst rst mid mid mid mid vbn vbnc vbp vbpc vbc tia_core
XSH1 int1 out1 vcm smp cds vbsf vdd 0 tia_sh
XSH2 int2 out2 vcm smp cds vbsf vdd 0 tia_sh
XSH3 int3 out3 vcm smp cds vbsf vdd 0 tia_sh
XSH4 int4 out4 vcm smp cds vbsf vdd 0 tia_sh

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
save el1 el2 el3 el4 vcm
tran 0.1u 57u
foreach ch 1 2 3 4
  meas tran vos$ch avg v(el$ch) from=55u to=57u
  meas tran vref$ch avg v(vcm) from=55u to=57u
end
let vos1_mv = 1e3*(vos1 - vref1)
let vos2_mv = 1e3*(vos2 - vref2)
let vos3_mv = 1e3*(vos3 - vref3)
let vos4_mv = 1e3*(vos4 - vref4)
echo "vos1_mv = $&vos1_mv"
echo "vos2_mv = $&vos2_mv"
echo "vos3_mv = $&vos3_mv"
echo "vos4_mv = $&vos4_mv"
.endc
.end
