.subckt tia_afe vdd vss vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds over1 over2 over3 over4

XREF vdd vss iref tia_ref
XBIAS vdd vss iref vbn vbnc vbp vbpc vbc vbsf vbo tia_bias
XCORE vdd vss vcm el1 el2 el3 el4 int1 int2 int3 int4 rst ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4
+ vbn vbnc vbp vbpc vbc tia_core
XOVR vdd vss vcm int1 int2 int3 int4 rst mid smp cds ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4
+ over1 over2 over3 over4 vbo tia_ovr
XSH1 int1 out1 vcm smp cds vbsf vdd vss tia_sh
XSH2 int2 out2 vcm smp cds vbsf vdd vss tia_sh
XSH3 int3 out3 vcm smp cds vbsf vdd vss tia_sh
XSH4 int4 out4 vcm smp cds vbsf vdd vss tia_sh

* estimated wire loads on the shared lines
CB1 vbn vss 20f
CB2 vbnc vss 20f
CB3 vbp vss 20f
CB4 vbpc vss 20f
CB5 vbc vss 20f
CB6 vbsf vss 20f
CB7 vbo vss 20f
CR rst vss 30f
CM mid vss 30f
CS smp vss 30f
CD cds vss 30f
CT1 ts1 vss 10f
CT2 ts2 vss 10f
CT3 ts3 vss 10f
CT4 ts4 vss 10f
CM1 tm1 vss 10f
CM2 tm2 vss 10f
CM3 tm3 vss 10f
CM4 tm4 vss 10f

.ends
