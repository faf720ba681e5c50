booster_loop: loop gain of each booster, differential and common mode, both ranges
.include ota_cut_bn.spice
.include ota_cut_bp.spice
.include ota_q_cut_bn.spice
.include ota_q_cut_bp.spice

* BIAS AND CONTROLS
* One bias feeds the four OTAs, one output each, as in the tile. Controls are levels
* behind 1 kohm, and RANGE is switched by the gain of its source.
Vdd vdd 0 {vdd}
Erange range_s 0 vdd 0 1
Ren vdd en 1k
Rhold 0 hold 1k
Rrange range_s range 1k
Xbias vdd 0 en range hold ib_ota_bn ib_ota_bp ib_ota_q_bn ib_ota_q_bp vcm bias

* FIXTURE
* One cut copy per OTA type and booster: the booster outputs come out on ar and br, the cascode
* gates on a and b. Each break carries a series source (voltage run) and a shunt source (current
* run); the control block sets which of them is live. The inputs are driven through series
* capacitors and closed at DC alone by inductors from each output to the opposite input, so
* that an input offset under mismatch holds the outputs near VCM instead of railing them and
* taking the cascodes out of saturation. Both are open from 1 Hz up.
.subckt dut_frame VDD VCM INP INN OUTP OUTN
Rp VCM cp 100
Rn VCM cn 100
Cp_in cp INP 1
Cn_in cn INN 1
Lp_fb OUTN INP 1e9
Ln_fb OUTP INN 1e9
Cp OUTP 0 2p
Cn OUTN 0 2p
.ends dut_frame

* ota, booster_n
Xota_bn vdd 0 inp_ota_bn inn_ota_bn outp_ota_bn outn_ota_bn ib_ota_bn vcm range hold en ar_ota_bn a_ota_bn br_ota_bn b_ota_bn ota_cut_bn
Xfota_bn vdd vcm inp_ota_bn inn_ota_bn outp_ota_bn outn_ota_bn dut_frame
Va_ota_bn a_ota_bn ar_ota_bn dc 0 ac 0
Vb_ota_bn b_ota_bn br_ota_bn dc 0 ac 0
Ia_ota_bn 0 a_ota_bn dc 0 ac 0
Ib_ota_bn 0 b_ota_bn dc 0 ac 0

* ota, booster_p
Xota_bp vdd 0 inp_ota_bp inn_ota_bp outp_ota_bp outn_ota_bp ib_ota_bp vcm range hold en ar_ota_bp a_ota_bp br_ota_bp b_ota_bp ota_cut_bp
Xfota_bp vdd vcm inp_ota_bp inn_ota_bp outp_ota_bp outn_ota_bp dut_frame
Va_ota_bp a_ota_bp ar_ota_bp dc 0 ac 0
Vb_ota_bp b_ota_bp br_ota_bp dc 0 ac 0
Ia_ota_bp 0 a_ota_bp dc 0 ac 0
Ib_ota_bp 0 b_ota_bp dc 0 ac 0

* ota_q, booster_n
Xota_q_bn vdd 0 inp_ota_q_bn inn_ota_q_bn outp_ota_q_bn outn_ota_q_bn ib_ota_q_bn vcm range hold en ar_ota_q_bn a_ota_q_bn br_ota_q_bn b_ota_q_bn ota_q_cut_bn
Xfota_q_bn vdd vcm inp_ota_q_bn inn_ota_q_bn outp_ota_q_bn outn_ota_q_bn dut_frame
Va_ota_q_bn a_ota_q_bn ar_ota_q_bn dc 0 ac 0
Vb_ota_q_bn b_ota_q_bn br_ota_q_bn dc 0 ac 0
Ia_ota_q_bn 0 a_ota_q_bn dc 0 ac 0
Ib_ota_q_bn 0 b_ota_q_bn dc 0 ac 0

* ota_q, booster_p
Xota_q_bp vdd 0 inp_ota_q_bp inn_ota_q_bp outp_ota_q_bp outn_ota_q_bp ib_ota_q_bp vcm range hold en ar_ota_q_bp a_ota_q_bp br_ota_q_bp b_ota_q_bp ota_q_cut_bp
Xfota_q_bp vdd vcm inp_ota_q_bp inn_ota_q_bp outp_ota_q_bp outn_ota_q_bp dut_frame
Va_ota_q_bp a_ota_q_bp ar_ota_q_bp dc 0 ac 0
Vb_ota_q_bp b_ota_q_bp br_ota_q_bp dc 0 ac 0
Ia_ota_q_bp 0 a_ota_q_bp dc 0 ac 0
Ib_ota_q_bp 0 b_ota_q_bp dc 0 ac 0

.end
