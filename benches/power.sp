supply power of every block of dipico_tia over a frame at zero current
* The blocks of dipico_tia and tia_afe are placed here one by one, because each needs a
* supply source of its own. Stimulus, loads and power window are the frame bench's.

.include ../build/tia_seq.spice

* supplies, one a block
Vsref sref 0 pwl(0 0 10u {vdd})
Rsref sref vdd_ref 1
Vsbias sbias 0 pwl(0 0 10u {vdd})
Rsbias sbias vdd_bias 1
Vscore score 0 pwl(0 0 10u {vdd})
Rscore score vdd_core 1
Vssh ssh 0 pwl(0 0 10u {vdd})
Rssh ssh vdd_sh 1
Vsdrv sdrv 0 pwl(0 0 10u {vdd})
Rsdrv sdrv vdd_drv 1
Vsseq sseq 0 pwl(0 0 10u {vdd})
Rsseq sseq vdd_seq 1
Vsovr sovr 0 pwl(0 0 10u {vdd})
Rsovr sovr vdd_ovr 1

* reference and logic inputs
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k
Vclk clk_src 0 pulse(0 {vdd} 10.5u 0.2n 0.2n 499.8n 1u)
Rclk clk_src clk 1k
Vrstn rstn_src 0 pwl(0 0 12u 0 12.002u {vdd})
Rrstn rstn_src rst_n 1k
Vphr phr_src 0 pulse(0 {vdd} 20u 2n 2n 3.998u 100u)
Rphr phr_src phi_rst 1k
Vphs phs_src 0 pulse(0 {vdd} 26u 2n 2n 87.998u 100u)
Rphs phs_src phi_smp 1k

* analog blocks
XREF vdd_ref 0 iref tia_ref
XBIAS vdd_bias 0 iref vbn vbnc vbp vbpc vbc vbsf vbo tia_bias
XCORE vdd_core 0 vcm el1 el2 el3 el4 int1 int2 int3 int4 rst ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4
+ vbn vbnc vbp vbpc vbc tia_core
XOVR vdd_ovr 0 vcm int1 int2 int3 int4 rst mid smp cds ts1 ts2 ts3 ts4 tm1 tm2 tm3 tm4
+ over1 over2 over3 over4 vbo tia_ovr
XSH1 int1 out1 vcm smp cds vbsf vdd_sh 0 tia_sh
XSH2 int2 out2 vcm smp cds vbsf vdd_sh 0 tia_sh
XSH3 int3 out3 vcm smp cds vbsf vdd_sh 0 tia_sh
XSH4 int4 out4 vcm smp cds vbsf vdd_sh 0 tia_sh

* estimated wire loads of tia_afe
CB1 vbn 0 20f
CB2 vbnc 0 20f
CB3 vbp 0 20f
CB4 vbpc 0 20f
CB5 vbc 0 20f
CB6 vbsf 0 20f
CB7 vbo 0 20f
CR rst 0 30f
CM mid 0 30f
CS smp 0 30f
CD cds 0 30f
CT1 ts1 0 10f
CT2 ts2 0 10f
CT3 ts3 0 10f
CT4 ts4 0 10f
CM1 tm1 0 10f
CM2 tm2 0 10f
CM3 tm3 0 10f
CM4 tm4 0 10f

* sequencer and line drivers
XSEQ clk rst_n phi_rst phi_smp rst_q mid_q smp_q cds_q vdd_seq 0 tia_seq
XDR1 rst_q 0 0 vdd_drv vdd_drv rst sky130_fd_sc_hd__buf_4
XDR2 mid_q 0 0 vdd_drv vdd_drv mid sky130_fd_sc_hd__buf_4
XDR3 smp_q 0 0 vdd_drv vdd_drv smp sky130_fd_sc_hd__buf_4
XDR4 cds_q 0 0 vdd_drv vdd_drv cds sky130_fd_sc_hd__buf_4

* electrodes at zero current and output loads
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
save vdd_ref vdd_bias vdd_core vdd_sh vdd_drv vdd_seq vdd_ovr i(Vsref) i(Vsbias) i(Vscore) i(Vssh) i(Vsdrv) i(Vsseq) i(Vsovr)
tran 0.1u 221u
rusage trantime

* average power of each source over the second frame, as the frame bench reads it
let total_uw = 0
foreach block ref bias core sh drv seq ovr
  meas tran level_$block avg v(vdd_$block) from=100u to=120u
  meas tran current_$block avg i(Vs$block) from=120u to=220u
  let power_uw = -current_$block*level_$block*1e6
  let total_uw = total_uw + power_uw
  echo "power_{$block}_uw = $&power_uw"
end
echo "power_total_uw = $&total_uw"
.endc
.end
