leakage at the summing node with the integrator output at full scale
* Channel 1 integrates 250 pA from the reset release at 26.5 us until 120.5 us, so int
* reaches full scale. The input then stops and the T-switch stays open for 1 ms.
* Cint is taken from the ramp, the leakage from the drift that follows.

.include ../ip/tia_afe.spice

* The supply rises in 1 us, because a 10 us ramp can cost the solver minutes of
* small steps while the supply is below a threshold voltage.
Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

* one reset, then integrating and tracking to the end
Vrst rst_q 0 pwl(0 {vdd} 26.5u {vdd} 26.501u 0)
Vmid mid_q 0 pwl(0 0 27.5u 0 27.501u {vdd})
Vsmp smp_q 0 pwl(0 0 28.5u 0 28.501u {vdd})
Vcds cds_q 0 pwl(0 0 28.5u 0 28.501u {vdd} 40.5u {vdd} 40.501u 0)
XDR1 rst_q 0 0 vdd vdd rst sky130_fd_sc_hd__buf_4
XDR2 mid_q 0 0 vdd vdd mid sky130_fd_sc_hd__buf_4
XDR3 smp_q 0 0 vdd vdd smp sky130_fd_sc_hd__buf_4
XDR4 cds_q 0 0 vdd vdd cds sky130_fd_sc_hd__buf_4

XAFE vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds over1 over2 over3 over4 tia_afe

Iel1 el1 0 pwl(0 0 20u 0 21u 250p 120.5u 250p 121.5u 0)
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
save xafe.int1 el1
tran 0.5u 1135u 0 2u
meas tran ramp_start find v(xafe.int1) at=40u
meas tran ramp_end find v(xafe.int1) at=110u
meas tran drift_start find v(xafe.int1) at=135u
meas tran drift_end find v(xafe.int1) at=1135u
let cint = 250e-12*70e-6/(ramp_end - ramp_start)
let cint_ff = cint*1e15
let leak = cint*(drift_end - drift_start)/1000e-6
let leak_pa = abs(leak)*1e12
let int_level_v = drift_start
echo "cint_ff = $&cint_ff"
echo "int_level_v = $&int_level_v"
let leak_signed_pa = leak*1e12
echo "leak_signed_pa = $&leak_signed_pa"
echo "leak_pa = $&leak_pa"
.endc
.end
