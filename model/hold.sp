sample-and-hold over the macro's own int range
* int starts each frame at the start level and ramps to 0.47, 0.70, 0.93 and 1.16 V
* from the reset release to the fall of smp, as it does in the macro. The 100 kOhm
* and 0.55 pF stand in for the OTA output and the integrator load.

Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

XREF vdd 0 iref tia_ref
XBIAS vdd 0 iref vbn vbnc vbp vbpc vbc vbsf vbo tia_bias
XSH in out vcm smp cds vbsf vdd 0 tia_sh
CB6 vbsf 0 20f
Cload out 0 2p

Vint int_src 0 pwl(0 0.8 26.5u 0.8 27u 0.47
+ 120.5u 0.47 122.5u 0.47 123u 0.8 126.5u 0.8 127u 0.47
+ 220.5u 0.47 222.5u 0.47 223u 0.8 226.5u 0.8 227u 0.47
+ 320.5u 0.70 322.5u 0.70 323u 0.8 326.5u 0.8 327u 0.47
+ 420.5u 0.93 422.5u 0.93 423u 0.8 426.5u 0.8 427u 0.47
+ 520.5u 1.16 522.5u 1.16 523u 0.8 526u 0.8)
Rint int_src in 100k
Cint in 0 0.55p

.options gmin=1e-15 klu reltol=1e-4
.control
set num_threads=1
echo "gmin = 1e-15"
save in out
tran 0.1u 526u
set wr_singlescale
set wr_vecnames
wrdata hold.txt in out
.endc
.end
