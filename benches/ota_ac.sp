ota_ac: open-loop gain, transconductance, excess phase and supply current of ota and ota_q
.include spice/ota.spice
.include spice/ota_q.spice

* FIXTURE
* Each type runs in both ranges side by side. The "load" copy drives 2.0 pF per side for
* gain and excess phase, and the "short" copy has its outputs held at VCM for G.
* The load copies are driven through series capacitors and closed at DC alone by
* inductors from each output to the opposite input, so that an input offset under
* mismatch does not rail the outputs. Both are open from 1 Hz up.

* BIAS AND CONTROLS
* One bias per range feeds the four OTAs of that range, one output each, so every OTA runs
* on the current and VCM that the tile gives it at the corner. Controls are static levels
* behind 1 kohm.
Vdd vdd 0 {vdd}
Ren vdd en 1k
Rhold 0 hold 1k
Rhigh vdd range_high 1k
Rlow 0 range_low 1k
Xbias_h vdd 0 en range_high hold ib_oh ib_qh ib_soh ib_sqh vcm_h bias
Xbias_l vdd 0 en range_low hold ib_ol ib_ql ib_sol ib_sql vcm_l bias
Vinp_h sigp_h vcm_h dc 0 ac 0.5
Vinn_h sign_h vcm_h dc 0 ac -0.5
Vinp_l sigp_l vcm_l dc 0 ac 0.5
Vinn_l sign_l vcm_l dc 0 ac -0.5

* The shorted outputs follow each bias's VCM through an ideal buffer, because the OTA's
* output CM current would otherwise move the 25 kohm divider.
Ehold_h vcmbuf_h 0 vcm_h 0 1
Ehold_l vcmbuf_l 0 vcm_l 0 1

* ota, high range
Vdd_oh vdd_oh 0 {vdd}
Rp_oh sigp_h cp_oh 100
Rn_oh sign_h cn_oh 100
Cp_in_oh cp_oh inp_oh 1
Cn_in_oh cn_oh inn_oh 1
Lp_fb_oh outn_oh inp_oh 1e9
Ln_fb_oh outp_oh inn_oh 1e9
Xoh vdd_oh 0 inp_oh inn_oh outp_oh outn_oh ib_oh vcm_h range_high hold en ota
Cp_oh outp_oh 0 2p
Cn_oh outn_oh 0 2p

* ota, low range
Vdd_ol vdd_ol 0 {vdd}
Rp_ol sigp_l cp_ol 100
Rn_ol sign_l cn_ol 100
Cp_in_ol cp_ol inp_ol 1
Cn_in_ol cn_ol inn_ol 1
Lp_fb_ol outn_ol inp_ol 1e9
Ln_fb_ol outp_ol inn_ol 1e9
Xol vdd_ol 0 inp_ol inn_ol outp_ol outn_ol ib_ol vcm_l range_low hold en ota
Cp_ol outp_ol 0 2p
Cn_ol outn_ol 0 2p

* ota_q, high range
Vdd_qh vdd_qh 0 {vdd}
Rp_qh sigp_h cp_qh 100
Rn_qh sign_h cn_qh 100
Cp_in_qh cp_qh inp_qh 1
Cn_in_qh cn_qh inn_qh 1
Lp_fb_qh outn_qh inp_qh 1e9
Ln_fb_qh outp_qh inn_qh 1e9
Xqh vdd_qh 0 inp_qh inn_qh outp_qh outn_qh ib_qh vcm_h range_high hold en ota_q
Cp_qh outp_qh 0 2p
Cn_qh outn_qh 0 2p

* ota_q, low range
Vdd_ql vdd_ql 0 {vdd}
Rp_ql sigp_l cp_ql 100
Rn_ql sign_l cn_ql 100
Cp_in_ql cp_ql inp_ql 1
Cn_in_ql cn_ql inn_ql 1
Lp_fb_ql outn_ql inp_ql 1e9
Ln_fb_ql outp_ql inn_ql 1e9
Xql vdd_ql 0 inp_ql inn_ql outp_ql outn_ql ib_ql vcm_l range_low hold en ota_q
Cp_ql outp_ql 0 2p
Cn_ql outn_ql 0 2p

* SHORTED OUTPUTS
Vdd_soh vdd_soh 0 {vdd}
Xsoh vdd_soh 0 sigp_h sign_h soutp_oh soutn_oh ib_soh vcm_h range_high hold en ota
Vsp_oh soutp_oh vcmbuf_h 0
Vsn_oh soutn_oh vcmbuf_h 0
Vdd_sol vdd_sol 0 {vdd}
Xsol vdd_sol 0 sigp_l sign_l soutp_ol soutn_ol ib_sol vcm_l range_low hold en ota
Vsp_ol soutp_ol vcmbuf_l 0
Vsn_ol soutn_ol vcmbuf_l 0
Vdd_sqh vdd_sqh 0 {vdd}
Xsqh vdd_sqh 0 sigp_h sign_h soutp_qh soutn_qh ib_sqh vcm_h range_high hold en ota_q
Vsp_qh soutp_qh vcmbuf_h 0
Vsn_qh soutn_qh vcmbuf_h 0
Vdd_sql vdd_sql 0 {vdd}
Xsql vdd_sql 0 sigp_l sign_l soutp_ql soutn_ql ib_sql vcm_l range_low hold en ota_q
Vsp_ql soutp_ql vcmbuf_l 0
Vsn_ql soutn_ql vcmbuf_l 0

* SLEEP
* The pair sleeps on a bias of its own with EN low, as in the tile, so its IB pins see
* the bias's off outputs. Its two spare outputs are tied to VDD.
Rsleep 0 en_off 1k
Xbias_z vdd 0 en_off range_high hold zib_o zib_q vdd vdd vcm_z bias
Vdd_sleep vdd_sleep 0 {vdd}
Xzo vdd_sleep 0 vcm_z vcm_z zoutp_o zoutn_o zib_o vcm_z range_high hold en_off ota
Xzq vdd_sleep 0 vcm_z vcm_z zoutp_q zoutn_q zib_q vcm_z range_high hold en_off ota_q

.control
set num_threads=1
op
let sup_oh = -i(Vdd_oh)*1e6
let sup_ol = -i(Vdd_ol)*1e6
let sup_qh = -i(Vdd_qh)*1e6
let sup_ql = -i(Vdd_ql)*1e6
let sleep_na = -i(Vdd_sleep)*1e9
echo "ota_supply_high_ua = $&sup_oh"
echo "ota_supply_low_ua = $&sup_ol"
echo "ota_q_supply_high_ua = $&sup_qh"
echo "ota_q_supply_low_ua = $&sup_ql"
echo "ota_pair_sleep_na = $&sleep_na"
let cm_oh = 1000*((v(outp_oh)+v(outn_oh))/2 - v(vcm_h))
let cm_qh = 1000*((v(outp_qh)+v(outn_qh))/2 - v(vcm_h))
let cm_ol = 1000*((v(outp_ol)+v(outn_ol))/2 - v(vcm_l))
let cm_ql = 1000*((v(outp_ql)+v(outn_ql))/2 - v(vcm_l))
echo "ota_cm_error_high_mv = $&cm_oh"
echo "ota_q_cm_error_high_mv = $&cm_qh"

ac dec 20 1 1e9
foreach k oh ol qh ql
  let h_$k = (v(outp_$k)-v(outn_$k))/(v(inp_$k)-v(inn_$k))
  let gain_$k = db(h_$k)
  let lag_$k = -(180/pi*cph(h_$k) + 90)
  let g_$k = real(i(Vsp_$k)-i(Vsn_$k))*1e6
end
meas ac a_oh find gain_oh at=10
meas ac a_qh find gain_qh at=10
meas ac a_ol find gain_ol at=10
meas ac a_ql find gain_ql at=10
meas ac gm_oh find g_oh at=1e3
meas ac gm_qh find g_qh at=1e3
meas ac gm_ol find g_ol at=1e3
meas ac gm_ql find g_ql at=1e3
meas ac x_oh find lag_oh at=25e6
meas ac x_qh find lag_qh at=25e6
meas ac x_ol find lag_ol at=6.25e6
meas ac x_ql find lag_ql at=6.25e6
echo "dc_gain_high_db = $&a_oh"
echo "dc_gain_high_db = $&a_qh"
echo "dc_gain_low_db = $&a_ol"
echo "dc_gain_low_db = $&a_ql"
echo "ota_g_high_us = $&gm_oh"
echo "ota_q_g_high_us = $&gm_qh"
echo "ota_g_low_us = $&gm_ol"
echo "ota_q_g_low_us = $&gm_ql"
echo "excess_phase_high_deg = $&x_oh"
echo "excess_phase_high_deg = $&x_qh"
echo "excess_phase_low_deg = $&x_ol"
echo "excess_phase_low_deg = $&x_ql"
.endc
.end
