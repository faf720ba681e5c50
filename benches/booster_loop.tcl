source [file join [file dirname [info script]] .. scripts loop_bench.tcl]

# CUT AT THE CASCODE GATES
foreach cell {ota ota_q} {
    loop_bench::cut $cell ${cell}_cut_bn ncas_gp ncas_gn
    loop_bench::cut $cell ${cell}_cut_bp pcas_gp pcas_gn
}

# The four sweeps of a range change only AC sources, so they share one operating point
# (loop_bench::seeded).
set selects {high "set range = high\nalter Erange gain = 1\n" low "set range = low\nalter Erange gain = 0\n"}

# Series and shunt injection, antisymmetric then symmetric (plots ac1 to ac4), then
# Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2), with the current of each series source
# read as the driver's current into the load side of the break.
set loops {
set wr_singlescale
set loops = ( ota_bn ota_bp ota_q_bn ota_q_bp )
foreach run 1 2 3 4
  foreach k $loops
    alter Va_$k acmag = 0
    alter Vb_$k acmag = 0
    alter Ia_$k acmag = 0
    alter Ib_$k acmag = 0
    alter Vb_$k acphase = 0
    alter Ib_$k acphase = 0
    if ($run = 1) | ($run = 3)
      alter Va_$k acmag = 1
      alter Vb_$k acmag = 1
    else
      alter Ia_$k acmag = 1
      alter Ib_$k acmag = 1
    end
    if $run = 1
      alter Vb_$k acphase = 180
    end
    if $run = 2
      alter Ib_$k acphase = 180
    end
  end
  ac dec 40 1e3 1e10
end

foreach k $loops
  setplot ac2
  let tv = -(ac1.ar_{$k} - ac1.br_{$k})/(ac1.a_{$k} - ac1.b_{$k})
  let idrive = i(Vb_$k) - i(Va_$k)
  let ti = -idrive/(idrive + 2)
  let T = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop_pm_{$range}_deg__{$k}_diff.txt T

  setplot ac4
  let tv = -(ac3.ar_{$k} + ac3.br_{$k})/(ac3.a_{$k} + ac3.b_{$k})
  let idrive = -(i(Va_$k) + i(Vb_$k))
  let ti = -idrive/(idrive + 2)
  let T = (tv*ti - 1)/(tv + ti + 2)
  wrdata loop_pm_{$range}_deg__{$k}_cm.txt T
end
}

set folder [loop_bench::setting SIGNOFF_DIR]
foreach old [glob -nocomplain -directory $folder loop_*.txt loopinfo_*.txt seed_*.txt] { file delete $old }
loop_bench::seeded benches/booster_loop.sp "" $selects loops $loops sweeps

loop_bench::margins {pm_high_deg 8 pm_low_deg 8}
