cmfb_loop: common-mode loops of the biquad nodes at code 0, by double injection

.include ota_cut_cm.spice
.include ota_q_cut_cm.spice
.include biquad_cut_cm.spice

* SUPPLY AND CONTROLS
VDD vdd 0 {vdd}
Een en_s 0 vdd 0 1
Erange range_s 0 vdd 0 1
Ren en_s en 1k
Rhold 0 hold 1k
Rrange range_s range 1k
Rcode4 0 code4 1k
Rcode3 0 code3 1k
Rcode2 0 code2 1k
Rcode1 0 code1 1k
Rcode0 0 code0 1k

* DUT
Xbias vdd 0 en range hold ib1 ib2 ib3 ib4 vcm bias
Xdut vdd 0 inp inn outp outn code4 code3 code2 code1 code0 range ib1 ib2 ib3 ib4 vcm hold en
+ g1_cm_ctrl_ret g1_cm_ctrl gq_cm_ctrl_ret gq_cm_ctrl g2_cm_ctrl_ret g2_cm_ctrl g3_cm_ctrl_ret g3_cm_ctrl
+ biquad_cut_cm
Rinp vcm inp 50
Rinn vcm inn 50

* NEXT STAGE
Xnext vdd 0 outp outn nextp nextn ibnext vcm range hold en ota_q
Inext ibnext 0 dc 20u
Cnextp nextp 0 2p
Cnextn nextn 0 2p
Crp outp 0 30f
Crn outn 0 30f

* BREAKS
* Each CMFB output (the _ret net) reaches the core gate it drives through a
* probe source and an inductor, closed by default. While one loop is probed,
* the other CMFB controls on the same node are held at their operating point
* by a large inductor and capacitor; the other node's loop stays closed, since
* a node left with no CM control turns stray CM gains into a false loop.
Vb_g1 m_g1 g1_cm_ctrl_ret dc 0 ac 0
Vb_gq m_gq gq_cm_ctrl_ret dc 0 ac 0
Vb_g2 m_g2 g2_cm_ctrl_ret dc 0 ac 0
Vb_g3 m_g3 g3_cm_ctrl_ret dc 0 ac 0
Ib_g1 0 m_g1 dc 0 ac 0
Ib_gq 0 m_gq dc 0 ac 0
Ib_g2 0 m_g2 dc 0 ac 0
Ib_g3 0 m_g3 dc 0 ac 0
Lb_g1 m_g1 g1_cm_ctrl 1e-15
Lb_gq m_gq gq_cm_ctrl 1e-15
Lb_g2 m_g2 g2_cm_ctrl 1e-15
Lb_g3 m_g3 g3_cm_ctrl 1e-15
Cb_g1 g1_cm_ctrl 0 1e-21
Cb_gq gq_cm_ctrl 0 1e-21
Cb_g2 g2_cm_ctrl 0 1e-21
Cb_g3 g3_cm_ctrl 0 1e-21

.end
