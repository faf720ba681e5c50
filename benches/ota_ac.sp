ota_ac: open-loop gain, transconductance, excess phase and supply current of ota and ota_q
.include spice/ota.spice
.include spice/ota_q.spice

* FIXTURE
* Each type runs in both ranges side by side. The "load" copy drives 2.0 pF per side for
* gain and excess phase, and the "short" copy has its outputs held at VCM for G.
* The load copies are driven through series capacitors and closed at DC alone by
* inductors from each output to the opposite input, so that an input offset under
* mismatch does not rail the outputs. Both are open from 1 Hz up.
.param vcm={vdd/3}
Vcm vcm 0 {vcm}
Ven en 0 {vdd}
Vhold hold 0 0
Vhigh range_high 0 {vdd}
Vlow range_low 0 0
Vinp sigp vcm dc 0 ac 0.5
Vinn sign vcm dc 0 ac -0.5

* ota, high range
Vdd_oh vdd_oh 0 {vdd}
Iib_oh ib_oh 0 10u
Rp_oh sigp cp_oh 100
Rn_oh sign cn_oh 100
Cp_in_oh cp_oh inp_oh 1
Cn_in_oh cn_oh inn_oh 1
Lp_fb_oh outn_oh inp_oh 1e9
Ln_fb_oh outp_oh inn_oh 1e9
Xoh vdd_oh 0 inp_oh inn_oh outp_oh outn_oh ib_oh vcm range_high hold en ota
Cp_oh outp_oh 0 2p
Cn_oh outn_oh 0 2p

* ota, low range
Vdd_ol vdd_ol 0 {vdd}
Iib_ol ib_ol 0 2.5u
Rp_ol sigp cp_ol 100
Rn_ol sign cn_ol 100
Cp_in_ol cp_ol inp_ol 1
Cn_in_ol cn_ol inn_ol 1
Lp_fb_ol outn_ol inp_ol 1e9
Ln_fb_ol outp_ol inn_ol 1e9
Xol vdd_ol 0 inp_ol inn_ol outp_ol outn_ol ib_ol vcm range_low hold en ota
Cp_ol outp_ol 0 2p
Cn_ol outn_ol 0 2p

* ota_q, high range
Vdd_qh vdd_qh 0 {vdd}
Iib_qh ib_qh 0 10u
Rp_qh sigp cp_qh 100
Rn_qh sign cn_qh 100
Cp_in_qh cp_qh inp_qh 1
Cn_in_qh cn_qh inn_qh 1
Lp_fb_qh outn_qh inp_qh 1e9
Ln_fb_qh outp_qh inn_qh 1e9
Xqh vdd_qh 0 inp_qh inn_qh outp_qh outn_qh ib_qh vcm range_high hold en ota_q
Cp_qh outp_qh 0 2p
Cn_qh outn_qh 0 2p

* ota_q, low range
Vdd_ql vdd_ql 0 {vdd}
Iib_ql ib_ql 0 2.5u
Rp_ql sigp cp_ql 100
Rn_ql sign cn_ql 100
Cp_in_ql cp_ql inp_ql 1
Cn_in_ql cn_ql inn_ql 1
Lp_fb_ql outn_ql inp_ql 1e9
Ln_fb_ql outp_ql inn_ql 1e9
Xql vdd_ql 0 inp_ql inn_ql outp_ql outn_ql ib_ql vcm range_low hold en ota_q
Cp_ql outp_ql 0 2p
Cn_ql outn_ql 0 2p

* SHORTED OUTPUTS
Iib_soh ib_soh 0 10u
Vdd_soh vdd_soh 0 {vdd}
Xsoh vdd_soh 0 sigp sign soutp_oh soutn_oh ib_soh vcm range_high hold en ota
Vsp_oh soutp_oh 0 {vcm}
Vsn_oh soutn_oh 0 {vcm}
Iib_sol ib_sol 0 2.5u
Vdd_sol vdd_sol 0 {vdd}
Xsol vdd_sol 0 sigp sign soutp_ol soutn_ol ib_sol vcm range_low hold en ota
Vsp_ol soutp_ol 0 {vcm}
Vsn_ol soutn_ol 0 {vcm}
Iib_sqh ib_sqh 0 10u
Vdd_sqh vdd_sqh 0 {vdd}
Xsqh vdd_sqh 0 sigp sign soutp_qh soutn_qh ib_sqh vcm range_high hold en ota_q
Vsp_qh soutp_qh 0 {vcm}
Vsn_qh soutn_qh 0 {vcm}
Iib_sql ib_sql 0 2.5u
Vdd_sql vdd_sql 0 {vdd}
Xsql vdd_sql 0 sigp sign soutp_ql soutn_ql ib_sql vcm range_low hold en ota_q
Vsp_ql soutp_ql 0 {vcm}
Vsn_ql soutn_ql 0 {vcm}

* SLEEP
Vdd_sleep vdd_sleep 0 {vdd}
Xzo vdd_sleep 0 vcm vcm zoutp_o zoutn_o zib_o vcm range_high hold 0 ota
Xzq vdd_sleep 0 vcm vcm zoutp_q zoutn_q zib_q vcm range_high hold 0 ota_q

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
let cm_oh = 1000*((v(outp_oh)+v(outn_oh))/2 - v(vcm))
let cm_qh = 1000*((v(outp_qh)+v(outn_qh))/2 - v(vcm))
let cm_ol = 1000*((v(outp_ol)+v(outn_ol))/2 - v(vcm))
let cm_ql = 1000*((v(outp_ql)+v(outn_ql))/2 - v(vcm))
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
