whole macro from power-up, two frames at zero current, then 40, 100, 170 and 240 pA
* Frame n starts at 20 us + n x 100 us with the rise of phi_rst. The sequencer needs
* three clock edges, so cds falls at +20.5 us and smp at +100.5 us. The clamp level is
* read at +20 us and the held output at +105 us.

.include ../ip/dipico_tia.spice
.include ../ip/tia_afe.spice
.include ../build/tia_seq.spice

* supply, reference and logic inputs
Vsup vsup 0 pwl(0 0 10u {vdd})
Rsup vsup vdd 1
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

XDUT vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 clk rst_n phi_rst phi_smp dipico_tia

* electrodes, stepped during the reset of the third frame
Iel1 el1 0 pwl(0 0 222.5u 0 223.5u 40p)
Iel2 el2 0 pwl(0 0 222.5u 0 223.5u 100p)
Iel3 el3 0 pwl(0 0 222.5u 0 223.5u 170p)
Iel4 el4 0 pwl(0 0 222.5u 0 223.5u 240p)
Ce1 el1 0 1p
Ce2 el2 0 1p
Ce3 el3 0 1p
Ce4 el4 0 1p

* output lines and converter inputs
Cl1 out1 0 2p
Cl2 out2 0 2p
Cl3 out3 0 2p
Cl4 out4 0 2p

.options gmin=1e-15 klu
.control
set num_threads=1
echo "gmin = 1e-15"
save out1 out2 out3 out4 vdd i(Vsup) xdut.smp xdut.cds
tran 0.2u 326u
meas tran supply_level avg v(vdd) from=100u to=120u
let half_supply = supply_level/2
set threshold = "$&half_supply"
let points = length(time)
echo "time_points = $&points"
rusage trantime
wrdata frame_outputs.txt v(out1) v(out2) v(out3) v(out4)

* clamp level and held output of the second and third frames
foreach ch 1 2 3 4
  meas tran clamp2_$ch find v(out$ch) at=140u
  meas tran held2_$ch find v(out$ch) at=225u
  meas tran clamp3_$ch find v(out$ch) at=240u
  meas tran held3_$ch find v(out$ch) at=325u
end

let gain1 = ((held3_1 - clamp3_1) - (held2_1 - clamp2_1))/40
let gain2 = ((held3_2 - clamp3_2) - (held2_2 - clamp2_2))/100
let gain3 = ((held3_3 - clamp3_3) - (held2_3 - clamp2_3))/170
let gain4 = ((held3_4 - clamp3_4) - (held2_4 - clamp2_4))/240
let gain_mv_pa = vector(4)
let gain_mv_pa[0] = gain1*1e3
let gain_mv_pa[1] = gain2*1e3
let gain_mv_pa[2] = gain3*1e3
let gain_mv_pa[3] = gain4*1e3
let errors = abs(gain_mv_pa/2.0 - 1)*100
let error_pct = vecmax(errors)
let g1 = gain_mv_pa[0]
let g2 = gain_mv_pa[1]
let g3 = gain_mv_pa[2]
let g4 = gain_mv_pa[3]
echo "gain_ch1 = $&g1"
echo "gain_ch2 = $&g2"
echo "gain_ch3 = $&g3"
echo "gain_ch4 = $&g4"
echo "error_pct = $&error_pct"

* window that the sequencer made in every frame read
let window_min = 1
let window_max = 0
foreach count 2 3
  meas tran cds_fall when v(xdut.cds)=$threshold fall=$count
  meas tran smp_fall when v(xdut.smp)=$threshold fall=$count
  let window = smp_fall - cds_fall
  let window_min = min(window_min, window)
  let window_max = max(window_max, window)
end
let window_min_us = 1e6*window_min
let window_max_us = 1e6*window_max
echo "window_min_us = $&window_min_us"
echo "window_max_us = $&window_max_us"

* supply power over the second frame
meas tran isup avg i(Vsup) from=120u to=220u
let power_uw = -isup*supply_level*1e6
echo "power_uw = $&power_uw"
.endc
.end
