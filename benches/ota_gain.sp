ota_gain: differential DC gain of the ota alone, each range
.include spice/ota.spice

* FIXTURE
* 100 ohm source on each input. Each output drives the next stage's 2 pF and 30 fF of routing.
* The inputs are driven through series capacitors and the outputs return to the opposite
* inputs through inductors, which close the loop at DC alone, so that an input offset
* cannot rail the outputs. Both are open from 1 Hz up.

* BIAS AND CONTROLS
* One bias per range gives the OTA its IB and VCM, as in the tile. The three spare outputs
* of each are tied to VDD. Controls are static levels behind 1 kohm.
Vdd vdd 0 {vdd}
Ren vdd en 1k
Rhold 0 hold 1k
Rhigh vdd range_high 1k
Rlow 0 range_low 1k
Xbias_h vdd 0 en range_high hold ib_h vdd vdd vdd vcm_h bias
Xbias_l vdd 0 en range_low hold ib_l vdd vdd vdd vcm_l bias
Vinp_h sigp_h vcm_h dc 0 ac 0.5
Vinn_h sign_h vcm_h dc 0 ac -0.5
Vinp_l sigp_l vcm_l dc 0 ac 0.5
Vinn_l sign_l vcm_l dc 0 ac -0.5

* HIGH RANGE
Vdd_h vdd_h 0 {vdd}
Rp_h sigp_h cp_h 100
Rn_h sign_h cn_h 100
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
Rp_l sigp_l cp_l 100
Rn_l sign_l cn_l 100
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
op
ac dec 10 1 1e3
let gain_h = db((v(outp_h)-v(outn_h))/(v(inp_h)-v(inn_h)))
let gain_l = db((v(outp_l)-v(outn_l))/(v(inp_l)-v(inn_l)))
meas ac a_h find gain_h at=10
meas ac a_l find gain_l at=10
echo "dc_gain_db = $&a_h"
echo "dc_gain_db = $&a_l"
.endc
.end
