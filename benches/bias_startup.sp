* bias start-up, supply current and VCM precharge

.param tramp = 20n
.param ten = 100n
.param enearly = 0
.param rlevel = 1
.param thold = {ten+600n}
.param tsleep = {ten+1100n}
.param twake = {ten+1200n}
.param toff = {ten+1800n}

* SUPPLY AND PROBES
Vsupply vdd 0 pwl(0 0 {tramp} {vdd})
Vbias_probe vdd vdd_bias 0
Vload_probe vdd vdd_load 0

* CONTROL FROM KIT BUFFERS
Ven_src en_in 0 pwl(0 0 {ten} {vdd*enearly} {ten+0.5n} {vdd} {tsleep} {vdd} {tsleep+0.5n} 0 {twake} 0 {twake+0.5n} {vdd} {toff} {vdd} {toff+0.5n} 0)
Vhold_src hold_in 0 pwl(0 0 {ten} {vdd*enearly} {ten+0.5n} {vdd} {thold} {vdd} {thold+0.5n} 0)
Vrange_src range_in 0 {vdd*rlevel}
Ren en_in en_a 200
Rhold hold_in hold_a 200
Rrange range_in range_a 200
Xbuf_en en_a 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbuf_hold hold_a 0 0 vdd vdd hold sky130_fd_sc_hd__buf_2
Xbuf_range range_a 0 0 vdd vdd range sky130_fd_sc_hd__buf_2

Xdut vdd_bias 0 en range hold ib1 ib2 ib3 ib4 vcm bias

* OTA IB LOADS
Vib1_probe vdd_load load1 0
Vib2_probe vdd_load load2 0
Vib3_probe vdd_load load3 0
Vib4_probe vdd_load load4 0
Xload1 ib1 ib1 load1 vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2 ib2 ib2 load2 vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload3 ib3 ib3 load3 vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload4 ib4 ib4 load4 vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PRECHARGE LOAD
* Eight integrator node sides at code 31, each behind its own hold gate.
Rpre1 vcm node1 300
Rpre2 vcm node2 300
Rpre3 vcm node3 300
Rpre4 vcm node4 300
Rpre5 vcm node5 300
Rpre6 vcm node6 300
Rpre7 vcm node7 300
Rpre8 vcm node8 300
Cnode1 node1 0 5.25p
Cnode2 node2 0 5.25p
Cnode3 node3 0 5.25p
Cnode4 node4 0 5.25p
Cnode5 node5 0 5.25p
Cnode6 node6 0 5.25p
Cnode7 node7 0 5.25p
Cnode8 node8 0 5.25p

.control
set num_threads=1
save vdd vcm node1 i(vbias_probe) i(vload_probe) i(vib1_probe) i(vib2_probe) i(vib3_probe) i(vib4_probe)

foreach range_level 1 0
  alterparam rlevel = $range_level
  if $range_level = 1
    set tag = high
  else
    set tag = low
  end

  * Case 1, fast ramp with EN late. The same run lowers HOLD, sleeps for
  * 100 ns (case 2) and then sleeps for good.
  alterparam tramp = 20n
  alterparam ten = 100n
  alterparam enearly = 0
  reset
  * The step is held at 0.1 ns because longer steps leave a slow numerical drift of a few
  * percent in the mirror currents.
  tran 0.1n 2900n 0 0.1n
  let ib = -i(vib1_probe)

  * Settling is the last sample outside 5 % of the value 480 ns later.
  let t0 = 100.5e-9
  meas tran ib_final avg ib from=580n to=600n
  let over = (abs(ib / ib_final - 1) gt 0.05) * (time ge t0) * (time le 600e-9)
  let settle = (vecmax(over * time) - t0) * 1e9
  echo "settle_ns = $&settle"
  echo "settle_fast_ramp_en_late_{$tag}_ns = $&settle"

  meas tran vnode_final avg v(node1) from=680n to=700n
  let over = (abs(v(node1) - vnode_final) gt 5e-3) * (time ge t0) * (time le 700e-9)
  let pre = (vecmax(over * time) - t0) * 1e9
  echo "precharge_ns = $&pre"
  meas tran ipre_bias avg i(vbias_probe) from=600n to=700n
  meas tran ipre_load avg i(vload_probe) from=600n to=700n
  let ipre_ua = (ipre_bias + ipre_load) * 1e6
  echo "bias_supply_hold_{$tag}_ua = $&ipre_ua"

  meas tran ib1_run avg i(vib1_probe) from=1100n to=1200n
  meas tran ib2_run avg i(vib2_probe) from=1100n to=1200n
  meas tran ib3_run avg i(vib3_probe) from=1100n to=1200n
  meas tran ib4_run avg i(vib4_probe) from=1100n to=1200n
  meas tran vcm_run avg v(vcm) from=1100n to=1200n
  meas tran ibias_run avg i(vbias_probe) from=1100n to=1200n
  meas tran iload_run avg i(vload_probe) from=1100n to=1200n
  let ib_ua = ib1_run * 1e6
  echo "ib_{$tag}_ua = $&ib_ua"
  let ib_ua = ib2_run * 1e6
  echo "ib_{$tag}_ua = $&ib_ua"
  let ib_ua = ib3_run * 1e6
  echo "ib_{$tag}_ua = $&ib_ua"
  let ib_ua = ib4_run * 1e6
  echo "ib_{$tag}_ua = $&ib_ua"
  let supply_ua = (ibias_run + iload_run) * 1e6
  echo "bias_supply_{$tag}_ua = $&supply_ua"
  echo "vcm_v = $&vcm_run"
  let vcm_step = (vcm_run - vnode_final) * 1e3
  echo "vcm_hold_step_mv = $&vcm_step"

  let t0 = 1300.5e-9
  meas tran ib_final avg ib from=1780n to=1800n
  let over = (abs(ib / ib_final - 1) gt 0.05) * (time ge t0) * (time le 1800e-9)
  let settle = (vecmax(over * time) - t0) * 1e9
  echo "settle_ns = $&settle"
  echo "settle_short_sleep_{$tag}_ns = $&settle"

  meas tran ibias_sleep avg i(vbias_probe) from=2800n to=2900n
  meas tran iload_sleep avg i(vload_probe) from=2800n to=2900n
  let sleep_na = (ibias_sleep + iload_sleep) * 1e9
  echo "bias_sleep_na = $&sleep_na"

  * Case 3, slow ramp with EN late
  alterparam tramp = 2u
  alterparam ten = 2100n
  reset
  tran 0.1n 2700n 0 0.1n
  let ib = -i(vib1_probe)
  let t0 = 2100.5e-9
  meas tran ib_final avg ib from=2580n to=2600n
  let over = (abs(ib / ib_final - 1) gt 0.05) * (time ge t0) * (time le 2600e-9)
  let settle = (vecmax(over * time) - t0) * 1e9
  echo "settle_ns = $&settle"
  echo "settle_slow_ramp_en_late_{$tag}_ns = $&settle"

  * Case 4, EN high while VDD ramps, timed from VDD at 95 %
  alterparam tramp = 20n
  alterparam ten = 100n
  alterparam enearly = 1
  reset
  tran 0.1n 600n 0 0.1n
  let ib = -i(vib1_probe)
  let t0 = 19e-9
  meas tran ib_final avg ib from=480n to=500n
  let over = (abs(ib / ib_final - 1) gt 0.05) * (time ge t0) * (time le 500e-9)
  let settle = (vecmax(over * time) - t0) * 1e9
  echo "settle_ns = $&settle"
  echo "settle_en_early_{$tag}_ns = $&settle"
end
.endc
.end
