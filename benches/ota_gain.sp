ota_gain: differential DC gain of the ota alone, each range, at the bias cell's current
.include spice/ota.spice

* FIXTURE
* 100 ohm source on each input. Each output drives the next stage's 2 pF and 30 fF of routing.
* The inputs are driven through series capacitors and the outputs return to the opposite
* inputs through inductors, which close the loop at DC alone, so that an input offset
* cannot rail the outputs. Both are open from 1 Hz up.

* BIAS AT THE CORNER
* The bias cell's IB output into the OTA's IB diode (pfet_01v8 w=16 l=0.5 nf=8, as drawn) and
* its VCM, each range, with every bias output so loaded, read by a scratch operating point at
* each corner on the bias with 6 um core units. The same deck read the earlier core's currents
* as an extracted OTA's IB probe had, to four digits. The output resistance was read from a
* 50 mV step of that probe on the earlier core.
*
*   corner      IB high     IB low      VCM        IB node high / low
*   slow_cold   12.58 uA    3.155 uA    0.5380 V   0.467 / 0.540 V
*   tt          20.28 uA    5.082 uA    0.5981 V   0.740 / 0.837 V
*   fast_hot    29.89 uA    7.490 uA    0.6580 V   0.997 / 1.116 V
*
* signoff gives a deck only vdd and the temperature, so vdd picks the corner's row. A run at
* a crossed corner (ss at 1.98 V, say) gets the current of its supply's corner.
.param ib_high = {vdd < 1.71 ? 12.58u : vdd < 1.89 ? 20.28u : 29.89u}
.param ib_low = {vdd < 1.71 ? 3.155u : vdd < 1.89 ? 5.082u : 7.490u}
.param vcm_bias = {vdd < 1.71 ? 0.5380 : vdd < 1.89 ? 0.5981 : 0.6580}
.param node_high = {vdd < 1.71 ? 0.467 : vdd < 1.89 ? 0.740 : 0.997}
.param node_low = {vdd < 1.71 ? 0.540 : vdd < 1.89 ? 0.837 : 1.116}
.param percent = 100

* BENCH SOURCES
* Each IB sink has about the bias output's own resistance at tt (1.79 Mohm high, 8.3 Mohm low).
* Its current source is trimmed by the resistor's share at the corner's IB node voltage, so
* the OTA draws the bias current. Behind 25 kohm, VCM sees the divider's Thevenin resistance.
Vdd vdd 0 {vdd}
Vvcm vcm_ref 0 {vcm_bias}
Iib_h ib_src_h 0 {percent/100*ib_high - node_high/1.79meg}
Rib_h ib_src_h 0 1.79meg
Vib_h ib_h ib_src_h 0
Iib_l ib_src_l 0 {percent/100*ib_low - node_low/8.3meg}
Rib_l ib_src_l 0 8.3meg
Vib_l ib_l ib_src_l 0
Rvcm_h vcm_ref vcm_h 25k
Rvcm_l vcm_ref vcm_l 25k

* CONTROLS
* static levels behind 1 kohm
Ren vdd en 1k
Rhold 0 hold 1k
Rhigh vdd range_high 1k
Rlow 0 range_low 1k
Vinp sigp vcm_ref dc 0 ac 0.5
Vinn sign vcm_ref dc 0 ac -0.5

* HIGH RANGE
Vdd_h vdd_h 0 {vdd}
Rp_h sigp cp_h 100
Rn_h sign cn_h 100
Cp_in_h cp_h inp_h 1
Cn_in_h cn_h inn_h 1
Lp_fb_h outn_h inp_h 1e9
Ln_fb_h outp_h inn_h 1e9
Xh vdd_h 0 inp_h inn_h outp_h outn_h ib_h vcm_h range_high hold en ota
Cp_h outp_h 0 2p
Cn_h outn_h 0 2p
Cwp_h outp_h 0 30f
Cwn_h outn_h 0 30f

* LOW RANGE
Vdd_l vdd_l 0 {vdd}
Rp_l sigp cp_l 100
Rn_l sign cn_l 100
Cp_in_l cp_l inp_l 1
Cn_in_l cn_l inn_l 1
Lp_fb_l outn_l inp_l 1e9
Ln_fb_l outp_l inn_l 1e9
Xl vdd_l 0 inp_l inn_l outp_l outn_l ib_l vcm_l range_low hold en ota
Cp_l outp_l 0 2p
Cn_l outn_l 0 2p
Cwp_l outp_l 0 30f
Cwn_l outn_l 0 30f

.control
set num_threads=1

* IB at 90, 100 and 110 % of the bias current
foreach level 90 100 110
  alterparam percent = $level
  reset
  op
  let ib_h_ua = i(vib_h) * 1e6
  let ib_l_ua = i(vib_l) * 1e6
  let vcm_h_v = v(vcm_h)
  echo "ib_high_{$level}_ua = $&ib_h_ua"
  echo "ib_low_{$level}_ua = $&ib_l_ua"
  echo "vcm_{$level}_v = $&vcm_h_v"

  ac dec 10 1 1e3
  let gain_h = db((v(outp_h)-v(outn_h))/(v(inp_h)-v(inn_h)))
  let gain_l = db((v(outp_l)-v(outn_l))/(v(inp_l)-v(inn_l)))
  meas ac a_h find gain_h at=10
  meas ac a_l find gain_l at=10
  echo "dc_gain_db = $&a_h"
  echo "dc_gain_db = $&a_l"
  echo "dc_gain_high_{$level}_db = $&a_h"
  echo "dc_gain_low_{$level}_db = $&a_l"
end
.endc
.end
