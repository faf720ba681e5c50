model_nodes: capacitance of the biquad's integrator nodes outside the OTAs, at each code

* SUPPLY AND CONTROLS
* VCM is the bias cell's, read by the model's characterisation and set by alter on vvcm.
VDD vdd 0 {vdd}
Vvcm vcm 0 dc 0.6
Een en_s 0 vdd 0 1
Ehold hold_s 0 vdd 0 0
Ecode4 code4_s 0 vdd 0 0
Ecode3 code3_s 0 vdd 0 0
Ecode2 code2_s 0 vdd 0 0
Ecode1 code1_s 0 vdd 0 0
Ecode0 code0_s 0 vdd 0 0
Ren en_s en 1k
Rhold hold_s hold 1k
Rcode4 code4_s code4 1k
Rcode3 code3_s code3 1k
Rcode2 code2_s code2 1k
Rcode1 code1_s code1 1k
Rcode0 code0_s code0 1k

* NODES
* biquad_nodes is the biquad without its four OTAs, written by the model's scripts, with
* V2P and V2N brought out. Both nodes are driven differentially around VCM at once; the
* plates that park off-code units are shared, and a balanced drive leaves them still.
Vx vx 0 dc 0 ac 1
E1p v1p_d vcm vx 0 0.5
E1n v1n_d vcm vx 0 -0.5
E2p v2p_d vcm vx 0 0.5
E2n v2n_d vcm vx 0 -0.5
V1p v1p_d v1p 0
V1n v1n_d v1n 0
V2p v2p_d v2p 0
V2n v2n_d v2n 0
Xnodes vdd 0 vcm vcm v1p v1n code4 code3 code2 code1 code0 0 0 0 0 0 vcm hold en v2p v2n biquad_nodes

.end
