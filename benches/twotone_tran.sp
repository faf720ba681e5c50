twotone_tran: third-order intermodulation of the biquad at code 16, high range

.include spice/biquad.spice

* SUPPLY AND CONTROLS
* static levels behind 1 kohm, CODE = 10000
VDD vdd 0 {vdd}
Een en_s 0 vdd 0 1
Ehold hold_s 0 vdd 0 0
Erange range_s 0 vdd 0 1
Ecode4 code4_s 0 vdd 0 1
Ecode3 code3_s 0 vdd 0 0
Ecode2 code2_s 0 vdd 0 0
Ecode1 code1_s 0 vdd 0 0
Ecode0 code0_s 0 vdd 0 0
Ren en_s en 1k
Rhold hold_s hold 1k
Rrange range_s range 1k
Rcode4 code4_s code4 1k
Rcode3 code3_s code3 1k
Rcode2 code2_s code2 1k
Rcode1 code1_s code1 1k
Rcode0 code0_s code0 1k

* DUT
Xbias vdd 0 en range hold ib1 ib2 ib3 ib4 vcm bias
Xdut vdd 0 inp inn outp outn code4 code3 code2 code1 code0 range ib1 ib2 ib3 ib4 vcm hold en biquad

* INPUT
* Two tones in series on each side around VCM, through 50 ohm. The .ac drive sits on
* the first pair. Tone frequencies and levels are set by alter once f0 is known.
Vinp1 inp_a vcm dc 0 ac 0.5 sin(0 0 10meg)
Vinp2 inp_s inp_a dc 0 sin(0 0 11meg)
Vinn1 inn_a vcm dc 0 ac 0.5 180 sin(0 0 10meg)
Vinn2 inn_s inn_a dc 0 sin(0 0 11meg)
Rinp inp_s inp 50
Rinn inn_s inn 50

* NEXT STAGE
Xnext vdd 0 outp outn nextp nextn ibnext vcm range hold en ota_q
Inext ibnext 0 dc 20u
Cnextp nextp 0 2p
Cnextn nextn 0 2p
Crp outp 0 30f
Crn outn 0 30f

.control
set num_threads=1
set wr_singlescale
save v(outp) v(outn)

* CENTRE FREQUENCY
ac dec 200 5meg 50meg
let magnitude = mag(v(outp) - v(outn))
meas ac peak max magnitude
let edge = peak / sqrt(2)
meas ac edge_low when magnitude = $&edge rise=1
meas ac edge_high when magnitude = $&edge fall=1
let f0 = sqrt(edge_low * edge_high)
let f0_mhz = f0 / 1e6
echo "f0_mhz = $&f0_mhz"

* TONE FREQUENCIES
* The sources and tones.txt, which the post reads, get the same printed strings, so the
* analysis uses exactly the frequencies that were simulated.
let f1 = f0 - 0.5e6
let f2 = f0 + 0.5e6
set tone_low = "$&f1"
set tone_high = "$&f2"
echo "$tone_low $tone_high" > tones.txt

* TWO TONES
* Each level is its own transient from a fresh operating point. The output is saved from
* 0.9 us and the post reads 1 to 3 us, ten time constants after the tones start and two
* periods of their 1 MHz spacing.
* STEP LIMIT
* 0.5 ns binds at every step of the window (130 points a period of the upper product),
* so the grid is even. At tt, halving it or setting reltol = 1e-5 moved the 10 mV
* products by under 0.02 dB, and 1 mV tones gave products at -87 dBc, on the cubic law
* of the 10 mV ones, so the numerical floor lies far below what is read here.
foreach level 10 50
  setplot const
  let side = $level * 0.5e-3
  let minus = -side
  alter @vinp1[sin] = [ 0 $&side $tone_low ]
  alter @vinp2[sin] = [ 0 $&side $tone_high ]
  alter @vinn1[sin] = [ 0 $&minus $tone_low ]
  alter @vinn2[sin] = [ 0 $&minus $tone_high ]
  tran 0.5n 3.01u 0.9u 0.5n
  let vout = v(outp) - v(outn)
  wrdata twotone_{$level}mv.txt vout
end
.endc
.end
