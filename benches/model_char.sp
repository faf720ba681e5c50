model_char: port admittances and DC transfer of the tile's OTAs, biased by the bias cell

* SUPPLY AND CONTROLS
* RANGE is set by alter on erange from the model's scripts.
VDD vdd 0 {vdd}
Een en_s 0 vdd 0 1
Ehold hold_s 0 vdd 0 0
Erange range_s 0 vdd 0 1
Ren en_s en 1k
Rhold hold_s hold 1k
Rrange range_s range 1k
Xbias vdd 0 en range hold ib1 ib2 ib3 ib4 vcm bias

* PORT DRIVES
* Every OTA sees the same drives: vd across its inputs, vo across its outputs and vc on both
* outputs, all around VCM. Only one of them carries the AC of an analysis. The drives follow
* VCM through a buffer so that they draw nothing from its divider.
Ebuf vcmbuf 0 vcm 0 1
Vd vd 0 dc 0 ac 0
Vo vo 0 dc 0 ac 0
Vc vc 0 dc 0 ac 0
Eip inp_d vcmbuf vd 0 0.5
Ein inn_d vcmbuf vd 0 -0.5
Eop outp_d vcmbuf poly(2) vo 0 vc 0 0 0.5 1
Eon outn_d vcmbuf poly(2) vo 0 vc 0 0 -0.5 1

* OTAS
* as the biquad biases them, each on its own output of the bias cell; the next stage as the
* biquad benches feed it
Vip1 inp_d inp1 0
Vin1 inn_d inn1 0
Vop1 outp_d outp1 0
Von1 outn_d outn1 0
Xg1 vdd 0 inp1 inn1 outp1 outn1 ib1 vcm range hold en ota_q

Vipq inp_d inpq 0
Vinq inn_d innq 0
Vopq outp_d outpq 0
Vonq outn_d outnq 0
Xgq vdd 0 inpq innq outpq outnq ib2 vcm range hold en ota_q

Vip2 inp_d inp2 0
Vin2 inn_d inn2 0
Vop2 outp_d outp2 0
Von2 outn_d outn2 0
Xg2 vdd 0 inp2 inn2 outp2 outn2 ib3 vcm range hold en ota

Vip3 inp_d inp3 0
Vin3 inn_d inn3 0
Vop3 outp_d outp3 0
Von3 outn_d outn3 0
Xg3 vdd 0 inp3 inn3 outp3 outn3 ib4 vcm range hold en ota

Vipn inp_d inpn 0
Vinn inn_d innn 0
Vopn outp_d outpn 0
Vonn outn_d outnn 0
Xnext vdd 0 inpn innn outpn outnn ibnext vcm range hold en ota_q
Inext ibnext 0 dc 20u

* WIRES
* the biquad's estimated loads on the bias lines and VCM
Cw_ib1 ib1 0 10f
Cw_ib2 ib2 0 10f
Cw_ib3 ib3 0 10f
Cw_ib4 ib4 0 10f
Cw_vcm vcm 0 30f

.end
