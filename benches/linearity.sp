linearity of channel 1 from 0 to 250 pA
* Frames 1 to 6 drive channel 1 at 0, 50, 100, 150, 200 and 250 pA, the other
* channels at 125 pA. Deviation from the least-squares line, in percent of the
* fitted full-scale span.

.include ../ip/tia_afe.spice
.include phases.inc

Vsup vsup 0 pwl(0 0 1u {vdd})
Rsup vsup vdd 1
Vcms vcm_src 0 0.8
Rcm vcm_src vcm 10k

XAFE vdd 0 vcm el1 el2 el3 el4 out1 out2 out3 out4 rst mid smp cds over1 over2 over3 over4 tia_afe

* electrodes
Iel1 el1 0 pwl(0 0 222.5u 0 223.5u 50p 322.5u 50p 323.5u 100p 422.5u 100p 423.5u 150p 522.5u 150p 523.5u 200p 622.5u 200p 623.5u 250p)
Iel2 el2 0 pwl(0 0 20u 0 21u 125p)
Iel3 el3 0 pwl(0 0 20u 0 21u 125p)
Iel4 el4 0 pwl(0 0 20u 0 21u 125p)
Ce1 el1 0 1p
Ce2 el2 0 1p
Ce3 el3 0 1p
Ce4 el4 0 1p
Cl1 out1 0 2p
Cl2 out2 0 2p
Cl3 out3 0 2p
Cl4 out4 0 2p

* The supply rises in 1 us, because at reltol 1e-4 a 10 us ramp spends minutes in
* picosecond steps while the supply is still below a threshold voltage.
* The run starts from every node at 0 V (uic), the state of the macro with its supply
* off. An operating point with the supply at 0 V failed at slow, and ngspice's transient
* fallback then left the nodes without a dc path wherever it stopped.
.options gmin=1e-15 klu reltol=1e-4
.control
set num_threads=1
echo "gmin = 1e-15"
save out1 out2 out3 out4
tran 0.1u 726u uic

* sampled step of every channel in frames 1 to 6, each meas from a sentinel
let steps = vector(28)
let missing = 0
let frame = 1
while frame <= 6
  let t_clamp = 40e-6 + 100e-6*frame
  let t_held = 125e-6 + 100e-6*frame
  foreach ch 1 2 3 4
    let clamp = 1e30
    let held = 1e30
    meas tran clamp find v(out$ch) at=$&t_clamp
    meas tran held find v(out$ch) at=$&t_held
    if abs(clamp) > 1e29 | abs(held) > 1e29
      let missing = missing + 1
    end
    let steps[4*frame + $ch - 1] = held - clamp
  end
  let frame = frame + 1
end
if missing > 0
  echo "linearity.measure = failed ($&missing samples)"
  quit 1
end

let current = vector(6)*50e-12
let sampled = vector(6)
foreach frame 1 2 3 4 5 6
  let sampled[$frame - 1] = steps[4*$frame]
end

* least-squares line
let mean_x = mean(current)
let mean_y = mean(sampled)
let slope = mean((current - mean_x)*(sampled - mean_y))/mean((current - mean_x)^2)
let offset = mean_y - slope*mean_x
let deviation = sampled - (offset + slope*current)
let inl_pct_fs = 100*vecmax(abs(deviation))/(slope*250e-12)
let slope_mv_pa = slope*1e-9
echo "slope_mv_pa = $&slope_mv_pa"
echo "inl_pct_fs = $&inl_pct_fs"

* levels of channel 1 for the transfer plot
set run_plot = $curplot
setplot new
let current = {$run_plot}.current
let sampled = {$run_plot}.sampled
setscale current
wrdata linearity_levels.txt sampled
.endc
.end
