bias_startup: bias start-up into the four OTAs, supply current and VCM precharge

.include spice/ota.spice
.include spice/ota_q.spice

.param tramp = 20n
.param ten = 100n
.param enearly = 0
.param rlevel = 1
.param thold = {ten+600n}
.param tsleep = {ten+1100n}
.param twake = {ten+1200n}
.param toff = {ten+1800n}

* SUPPLY AND PROBES
* Each OTA has its own supply source. Its current is the settle figure,
* because the tail and mirror currents inside a drawn OTA cannot be probed.
Vsupply vdd 0 pwl(0 0 {tramp} {vdd})
Vbias_probe vdd vdd_bias 0
Vg1_probe vdd vdd_g1 0
Vgq_probe vdd vdd_gq 0
Vg2_probe vdd vdd_g2 0
Vg3_probe vdd vdd_g3 0

* CONTROL FROM KIT BUFFERS
Ven_src en_in 0 pwl(0 0 {ten} {vdd*enearly} {ten+0.5n} {vdd} {tsleep} {vdd} {tsleep+0.5n} 0 {twake} 0 {twake+0.5n} {vdd} {toff} {vdd} {toff+0.5n} 0)
* HOLD is high whenever the sequencer is reset or in its bias slot
Vhold_src hold_in 0 pwl(0 {vdd} {thold} {vdd} {thold+0.5n} 0 {tsleep} 0 {tsleep+0.5n} {vdd}
+ {ten+1750n} {vdd} {ten+1750.5n} 0 {toff} 0 {toff+0.5n} {vdd})
Vrange_src range_in 0 {vdd*rlevel}
Ren en_in en_a 200
Rhold hold_in hold_a 200
Rrange range_in range_a 200
Xbuf_en en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbuf_hold hold_a 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xbuf_range range_a 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

Xdut vdd_bias 0 en range hold ib1 ib2 ib3 ib4 vcm bias

* OTAS AS IN THE BIQUAD
Xg1 vdd_g1 0 inp inn v1p v1n ib1 vcm range hold en ota_q
Xgq vdd_gq 0 v1n v1p v1p v1n ib2 vcm range hold en ota_q
Xg2 vdd_g2 0 v1p v1n v2p v2n ib3 vcm range hold en ota
Xg3 vdd_g3 0 v2n v2p v1p v1n ib4 vcm range hold en ota
Rinp vcm inp 50
Rinn vcm inn 50

* NODE CAPACITANCE AT CODE 31
* about 5.2 pF a side from the arrays, fixed MIM and ports
Xc1p v1p 0 sky130_fd_pr__cap_mim_m3_1 w=51 l=51
Xc1n v1n 0 sky130_fd_pr__cap_mim_m3_1 w=51 l=51
Xc2p v2p 0 sky130_fd_pr__cap_mim_m3_1 w=51 l=51
Xc2n v2n 0 sky130_fd_pr__cap_mim_m3_1 w=51 l=51
Cw_ib1 ib1 0 10f
Cw_ib2 ib2 0 10f
Cw_ib3 ib3 0 10f
Cw_ib4 ib4 0 10f
Cw_vcm vcm 0 30f

* STEP LIMIT
* The figures read supply currents entering a 5 % band at 1 to 2 %/ns and the node CM
* entering 5 mV at about 1 mV/ns, so a 2 ns limit with interpolated crossings resolves
* them within 0.5 ns. trtol=1 holds the slow decay of the sleep current to 0.2 % (1 % at
* the default), and Gear avoids the ringing that 2 ns trapezoidal steps put on the probes.
.option method=gear trtol=1

.control
set num_threads=1
save vdd vcm v1p v1n v2p v2n i(vbias_probe) i(vg1_probe) i(vgq_probe) i(vg2_probe) i(vg3_probe)

* Settling is where each OTA's supply current last enters 5 % of its average over
* the 20 ns before the window ends.

foreach range_level 1 0
  alterparam rlevel = $range_level
  if $range_level = 1
    set tag = high
  else
    set tag = low
  end

  * Case 1, fast ramp with EN late. HOLD falls 600 ns after EN, the run
  * sleeps for 100 ns (case 2), wakes and then sleeps for good.
  alterparam tramp = 20n
  alterparam ten = 100n
  alterparam enearly = 0
  reset
  tran 0.1n 2900n 0 2n
  let sample = vector(length(time))

  let t0 = 100.5e-9
  foreach ota g1 gq g2 g3
    let supply = i(v{$ota}_probe)
    meas tran final_{$ota} avg supply from=580n to=600n
    let deviation = abs(supply / final_{$ota} - 1)
    let over = (deviation gt 0.05) * (time ge t0) * (time le 600e-9)
    let last = vecmax(over * sample)
    let fraction = (deviation[last] - 0.05) / (deviation[last] - deviation[last+1]) * (deviation[last+1] le 0.05)
    let settle = (time[last] + fraction * (time[last+1] - time[last]) - t0) * 1e9
    echo "settle_ns = $&settle"
    echo "settle_fast_ramp_en_late_{$tag}_{$ota}_ns = $&settle"
    if $range_level = 1
      echo "settle_goal_ns = $&settle"
    end
  end

  * precharge of the four nodes, and VCM after HOLD
  let cm1 = (v(v1p) + v(v1n)) / 2
  let cm2 = (v(v2p) + v(v2n)) / 2
  meas tran cm1_final avg cm1 from=680n to=700n
  let deviation = abs(cm1 - cm1_final)
  let over = (deviation gt 5e-3) * (time ge t0) * (time le 700e-9)
  let last = vecmax(over * sample)
  let fraction = (deviation[last] - 5e-3) / (deviation[last] - deviation[last+1]) * (deviation[last+1] le 5e-3)
  let pre = (time[last] + fraction * (time[last+1] - time[last]) - t0) * 1e9
  echo "precharge_ns = $&pre"
  meas tran vcm_hold avg v(vcm) from=680n to=700n
  meas tran vcm_run avg v(vcm) from=1100n to=1200n
  let vcm_step = (vcm_run - vcm_hold) * 1e3
  echo "vcm_v = $&vcm_run"
  echo "vcm_hold_step_{$tag}_mv = $&vcm_step"

  meas tran ibias_hold avg i(vbias_probe) from=600n to=700n
  let hold_ua = ibias_hold * 1e6
  echo "bias_supply_hold_{$tag}_ua = $&hold_ua"
  meas tran ibias_run avg i(vbias_probe) from=1100n to=1200n
  let run_ua = ibias_run * 1e6
  echo "bias_supply_{$tag}_ua = $&run_ua"
  foreach ota g1 gq g2 g3
    meas tran run_{$ota} avg i(v{$ota}_probe) from=1100n to=1200n
    let run_ua = run_{$ota} * 1e6
    echo "ota_supply_{$tag}_{$ota}_ua = $&run_ua"
  end

  let t0 = 1300.5e-9
  foreach ota g1 gq g2 g3
    let supply = i(v{$ota}_probe)
    meas tran final_{$ota} avg supply from=1780n to=1800n
    let deviation = abs(supply / final_{$ota} - 1)
    let over = (deviation gt 0.05) * (time ge t0) * (time le 1800e-9)
    let last = vecmax(over * sample)
    let fraction = (deviation[last] - 0.05) / (deviation[last] - deviation[last+1]) * (deviation[last+1] le 0.05)
    let settle = (time[last] + fraction * (time[last+1] - time[last]) - t0) * 1e9
    echo "settle_ns = $&settle"
    echo "settle_short_sleep_{$tag}_{$ota}_ns = $&settle"
    if $range_level = 1
      echo "settle_goal_ns = $&settle"
    end
  end

  meas tran ibias_sleep avg i(vbias_probe) from=2800n to=2900n
  let sleep_na = ibias_sleep * 1e9
  echo "bias_sleep_na = $&sleep_na"

  * Case 3, slow ramp with EN late
  alterparam tramp = 2u
  alterparam ten = 2100n
  reset
  tran 0.1n 2700n 0 2n
  let sample = vector(length(time))
  let t0 = 2100.5e-9
  foreach ota g1 gq g2 g3
    let supply = i(v{$ota}_probe)
    meas tran final_{$ota} avg supply from=2580n to=2600n
    let deviation = abs(supply / final_{$ota} - 1)
    let over = (deviation gt 0.05) * (time ge t0) * (time le 2600e-9)
    let last = vecmax(over * sample)
    let fraction = (deviation[last] - 0.05) / (deviation[last] - deviation[last+1]) * (deviation[last+1] le 0.05)
    let settle = (time[last] + fraction * (time[last+1] - time[last]) - t0) * 1e9
    echo "settle_ns = $&settle"
    echo "settle_slow_ramp_en_late_{$tag}_{$ota}_ns = $&settle"
    if $range_level = 1
      echo "settle_goal_ns = $&settle"
    end
  end

  * Case 4, EN high while VDD ramps, outside the interface rule, timed from
  * VDD at 95 %
  alterparam tramp = 20n
  alterparam ten = 100n
  alterparam enearly = 1
  reset
  tran 0.1n 600n 0 2n
  let sample = vector(length(time))
  let t0 = 19e-9
  foreach ota g1 gq g2 g3
    let supply = i(v{$ota}_probe)
    meas tran final_{$ota} avg supply from=580n to=600n
    let deviation = abs(supply / final_{$ota} - 1)
    let over = (deviation gt 0.05) * (time ge t0) * (time le 600e-9)
    let last = vecmax(over * sample)
    let fraction = (deviation[last] - 0.05) / (deviation[last] - deviation[last+1]) * (deviation[last+1] le 0.05)
    let settle = (time[last] + fraction * (time[last+1] - time[last]) - t0) * 1e9
    echo "settle_ns = $&settle"
    echo "settle_en_early_{$tag}_{$ota}_ns = $&settle"
  end
end
.endc
.end
