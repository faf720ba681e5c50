source [file join [file dirname [info script]] .. scripts loop_bench.tcl]

# CUT AT THE CM SINK GATES
loop_bench::cut ota ota_cut_cm cm_ctrl
loop_bench::cut ota_q ota_q_cut_cm cm_ctrl

# BIQUAD ON THE CUT COPIES
loop_bench::lift spice/biquad.spice biquad biquad_cut_cm \
    Xg1=ota_q_cut_cm:cm_ctrl Xgq=ota_q_cut_cm:cm_ctrl Xg2=ota_cut_cm:cm_ctrl Xg3=ota_cut_cm:cm_ctrl

# KLU halves the sweeps' time with the same margins; no .noise runs here, which KLU breaks.
set solver ".option klu"

# The holding inductors and capacitors change no DC voltage, so all eight sweeps of a
# range share one operating point (loop_bench::seeded).
set selects {}
foreach {range level next_ib} {high 1 20u low 0 5u} {
    dict set selects $range "set range = $range\nalter erange gain = $level\nalter inext dc = $next_ib\n"
}

# V1 and V2 node loops, and each OTA's loop alone
set loops {
set loops = ( g1 gq g3 g2 )
foreach index 1 2 3 4
  set loop = $loops[$index]

  * the first three share V1: hold all three, then free the one under test
  if $index < 4
    foreach other g1 gq g3
      alter lb_$other = 1e9
      alter cb_$other = 1
    end
    alter lb_$loop = 1e-15
    alter cb_$loop = 1e-21
  end

  * voltage injection, then current injection
  alter vb_$loop acmag = 1
  ac dec 20 1 1e10
  set voltage = $curplot
  alter vb_$loop acmag = 0
  alter ib_$loop acmag = 1
  ac dec 20 1 1e10
  alter ib_$loop acmag = 0
  let tv = -{$voltage}.v({$loop}_cm_ctrl_ret) / {$voltage}.v(m_{$loop})
  let iy = i(vb_{$loop})
  let ti = iy / (1 - iy)
  let t_{$loop} = (tv * ti - 1) / (tv + ti + 2)
  set file = "loopinfo__{$range}_{$loop}_alone.txt"
  wrdata $file t_{$loop}
  set plot_{$loop} = $curplot

  foreach other g1 gq g3
    alter lb_$other = 1e-15
    alter cb_$other = 1e-21
  end
end

* Three OTAs drive V1, so its node loop is the sum of their return ratios,
* each taken with the others held. V2 has G2 alone.
let t_node = {$plot_g1}.t_g1 + {$plot_gq}.t_gq + {$plot_g3}.t_g3
set file = "loop_pm_{$range}_deg__v1_node.txt"
wrdata $file t_node
let t_v2 = {$plot_g2}.t_g2
set file = "loop_pm_{$range}_deg__v2_node.txt"
wrdata $file t_v2
}

set folder [loop_bench::setting SIGNOFF_DIR]
foreach old [glob -nocomplain -directory $folder loop_*.txt loopinfo_*.txt seed_*.txt] { file delete $old }

# The probe nodes m_* are touched only by sources and an inductor.
loop_bench::seeded benches/cmfb_loop.sp $solver $selects loops "set wr_singlescale\n$loops" sweeps {m_[a-z0-9]+}

loop_bench::margins {pm_high_deg 2 pm_low_deg 2}
