integrators of the four channels at int, each loaded by its sample-and-hold
* The blocks are wired here, not through the analog top, so that the model's
* parameters come from the blocks alone.

Vsup vsup 0 pwl(0 0 10u {vdd})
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

* estimated wire loads of the shared lines
CB1 vbn 0 20f
CB2 vbnc 0 20f
CB3 vbp 0 20f
CB4 vbpc 0 20f
CB5 vbc 0 20f
CB6 vbsf 0 20f
CR rst 0 30f
CM mid 0 30f
CS smp 0 30f
CD cds 0 30f

Ce1 el1 0 1p
Ce2 el2 0 1p
Ce3 el3 0 1p
Ce4 el4 0 1p
Cl1 out1 0 2p
Cl2 out2 0 2p
Cl3 out3 0 2p
Cl4 out4 0 2p

.options gmin=1e-15 klu reltol=1e-4
.control
set num_threads=1
echo "gmin = 1e-15"
save int1 int2 int3 int4
tran 0.1u {stop}
set wr_singlescale
set wr_vecnames
wrdata integrators.txt int1 int2 int3 int4
.endc
.end
