biquad_ac: centre frequency, Q and code steps over all codes in both ranges

.include spice/biquad.spice

* SUPPLY AND CONTROLS
* Controls are static here, so each one is a level behind 1 kohm. Gains of 0 or 1
* on VDD are switched by alter in benches/biquad_ac.tcl.
VDD vdd 0 {vdd}
Een en_s 0 vdd 0 1
Ehold hold_s 0 vdd 0 0
Erange range_s 0 vdd 0 1
Ecode4 code4_s 0 vdd 0 0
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
* differential drive around VCM through 50 ohm
Vinp inp_s vcm dc 0 ac 0.5
Vinn inn_s vcm dc 0 ac 0.5 180
Rinp inp_s inp 50
Rinn inn_s inn 50

* NEXT STAGE
* one more ota_q and its routing, biased as in the next tile
Xnext vdd 0 outp outn nextp nextn ibnext vcm range hold en ota_q
Inext ibnext 0 dc 20u
Cnextp nextp 0 2p
Cnextn nextn 0 2p
Crp outp 0 30f
Crn outn 0 30f

.end
