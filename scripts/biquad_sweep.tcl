source [file join [file dirname [info script]] loop_bench.tcl]

namespace eval biquad_sweep {
    # Every .ac solves its operating point from a cold start, where Newton diverges on
    # the boosted OTAs and gmin stepping takes about 800 iterations. Each range
    # therefore solves code 0 once, and its sweep deck starts every code from those
    # node voltages as nodesets, which converge in about a dozen iterations. A seed
    # only steers the first iterations, so a code it does not suit falls back to
    # gmin stepping and still reaches its own operating point.

    # KLU solves the complex sweep in half the time of the default solver, with the
    # same responses to within 1e-8. It is kept out of any .noise analysis, which it
    # breaks.
    variable solver ".option klu"

    # The end codes sweep the whole range. Every other code sweeps 0.6 to 1.4 times the
    # previous code's centre, which holds its -3 dB points for any Q above 3 and a step
    # of up to 20 %, at the same 100 points a decade; a peak or edge outside it fails.
    variable sweep {
setplot const
let code = 0
while code < 32
  let bit = code
  alter ecode0 gain = bit - 2*floor(bit/2)
  let bit = floor(bit/2)
  alter ecode1 gain = bit - 2*floor(bit/2)
  let bit = floor(bit/2)
  alter ecode2 gain = bit - 2*floor(bit/2)
  let bit = floor(bit/2)
  alter ecode3 gain = bit - 2*floor(bit/2)
  let bit = floor(bit/2)
  alter ecode4 gain = bit - 2*floor(bit/2)
  if (code = 0) | (code = 31)
    ac dec 100 $start $stop
  else
    ac dec 100 $window_start $window_stop
  end
  let response = v(outp) - v(outn)
  set file = "bp_{$range}_{$&code}.txt"
  wrdata $file response

  let magnitude = mag(response)
  meas ac peak max magnitude
  let edge = peak / sqrt(2)
  meas ac edge_rise when magnitude = $&edge rise=1
  meas ac edge_fall when magnitude = $&edge fall=1
  let centre = sqrt(edge_rise * edge_fall)
  let window_first = 0.6 * centre
  let window_last = 1.4 * centre
  set window_start = "$&window_first"
  set window_stop = "$&window_last"

  destroy all
  setplot const
  let code = code + 1
end
}

    # range, RANGE level, next stage's current, sweep of the end codes
    variable ranges {high 1 20u 2e6 100e6 low 0 5u 0.5e6 25e6}
}

# The transistor biquad of benches/biquad_ac.sp at all 32 codes of both ranges. Writes
# bp_RANGE_CODE.txt (frequency, real and imaginary parts of the differential output over
# the differential input) into the run folder.
proc biquad_sweep::run {} {
    variable solver
    variable sweep
    variable ranges
    set folder [loop_bench::setting SIGNOFF_DIR]
    foreach old [glob -nocomplain -directory $folder bp_*.txt seed_*.txt] { file delete $old }

    set selects {}
    foreach {range level next_ib start stop} $ranges {
        dict set selects $range "set range = $range\nset start = $start\nset stop = $stop\nalter erange gain = $level\nalter inext dc = $next_ib\n"
    }
    loop_bench::seeded benches/biquad_ac.sp $solver $selects ac "set wr_singlescale\n$sweep" codes
}
