* bias start-up, supply current and VCM precharge

.param tramp = 20n
.param ten = 100n
.param thold = 700n
.param tsleep = 1200n
.param twake = 1300n
.param toff = 1900n
.param rlevel = 1
.param enearly = 0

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
Vib1_probe vdd_load ib1_load 0
Xload1 ib1 ib1 ib1_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload2 ib2 ib2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload3 ib3 ib3 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload4 ib4 ib4 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PRECHARGE LOAD
Rpre vcm vcm_load 300
Cpre vcm_load 0 42p

.control
set num_threads=1
save vdd vcm vcm_load en i(vsupply) i(vbias_probe) i(vload_probe) i(vib1_probe) i(vdd_load) ib1 ib2 ib3 ib4

foreach range_level 1 0
  alterparam rlevel = $range_level
  if $range_level = 1
    set tag = high
  else
    set tag = low
  end

  * fast ramp, EN late, then HOLD low, short sleep and long sleep
  alterparam tramp = 20n
  alterparam ten = 100n
  alterparam enearly = 0
  reset
  tran 0.1n 2900n 0 0.5n
  let ib = -i(vib1_probe)

  let t0 = 100.5e-9
  meas tran ib_final avg ib from=580n to=600n
  let dev = abs(ib / ib_final - 1)
  meas tran t_last when dev=0.05 cross=last from=100n to=600n
  let settle = (t_last - t0) * 1e9
  echo "settle_ns = $&settle"
  echo "settle_fast_ramp_en_late_{$tag}_ns = $&settle"

  meas tran vcm_final avg v(vcm_load) from=680n to=700n
  let vdev = abs(v(vcm_load) - vcm_final)
  meas tran t_pre when vdev=5e-3 cross=last from=100n to=700n
  let pre = (t_pre - t0) * 1e9
  echo "precharge_ns = $&pre"

  meas tran ib1_run avg ib from=1100n to=1200n
  meas tran vcm_run avg v(vcm) from=1100n to=1200n
  meas tran isupply_run avg i(vsupply) from=1100n to=1200n
  meas tran ibias_run avg i(vbias_probe) from=1100n to=1200n
  meas tran iload_run avg i(vload_probe) from=1100n to=1200n
  meas tran ipre avg i(vbias_probe) from=600n to=700n
  let ib1_ua = ib1_run * 1e6
  let ibias_ua = (ibias_run + iload_run) * 1e6
  let ipre_ua = ipre * 1e6 + iload_run * 1e6
  echo "ib_{$tag}_ua = $&ib1_ua"
  echo "bias_supply_{$tag}_ua = $&ibias_ua"
  echo "precharge_supply_{$tag}_ua = $&ipre_ua"
  echo "vcm_v = $&vcm_run"
  let vcm_step = (vcm_run - vcm_final) * 1e3
  echo "vcm_hold_step_mv = $&vcm_step"

  let t0 = 1300.5e-9
  meas tran ib_final avg ib from=1780n to=1800n
  let dev = abs(ib / ib_final - 1)
  meas tran t_last when dev=0.05 cross=last from=1300n to=1800n
  let settle = (t_last - t0) * 1e9
  echo "settle_ns = $&settle"
  echo "settle_short_sleep_{$tag}_ns = $&settle"

  meas tran ibias_sleep avg i(vbias_probe) from=2800n to=2900n
  meas tran iload_sleep avg i(vload_probe) from=2800n to=2900n
  let sleep_na = (ibias_sleep + iload_sleep) * 1e9
  echo "bias_sleep_na = $&sleep_na"

  * slow ramp, EN late
  alterparam tramp = 2u
  alterparam ten = 2100n
  reset
  tran 0.1n 2700n 0 0.5n
  let ib = -i(vib1_probe)
  let t0 = 2100.5e-9
  meas tran ib_final avg ib from=2580n to=2600n
  let dev = abs(ib / ib_final - 1)
  meas tran t_last when dev=0.05 cross=last from=2100n to=2600n
  let settle = (t_last - t0) * 1e9
  echo "settle_ns = $&settle"
  echo "settle_slow_ramp_en_late_{$tag}_ns = $&settle"

  * EN high while VDD ramps
  alterparam tramp = 20n
  alterparam ten = 100n
  alterparam enearly = 1
  reset
  tran 0.1n 700n 0 0.5n
  let ib = -i(vib1_probe)
  let t0 = 19e-9
  meas tran ib_final avg ib from=480n to=500n
  let dev = abs(ib / ib_final - 1)
  meas tran t_last when dev=0.05 cross=last from=19n to=500n
  let settle = (t_last - t0) * 1e9
  echo "settle_ns = $&settle"
  echo "settle_en_early_{$tag}_ns = $&settle"
end
.endc
.end
