ota_gain: differential DC gain of the ota alone, each range
.include spice/ota.spice

* FIXTURE
* 100 ohm source on each input. Each output drives the next stage's 2 pF and 30 fF of routing.
.param vcm={vdd/3}
Vcm vcm 0 {vcm}
Ven en 0 {vdd}
Vhold hold 0 0
Vhigh range_high 0 {vdd}
Vlow range_low 0 0
Vinp sigp vcm dc 0 ac 0.5
Vinn sign vcm dc 0 ac -0.5

* HIGH RANGE
Vdd_h vdd_h 0 {vdd}
Iib_h ib_h 0 10u
Rp_h sigp inp_h 100
Rn_h sign inn_h 100
Xh vdd_h 0 inp_h inn_h outp_h outn_h ib_h vcm range_high hold en ota
Cp_h outp_h 0 2p
Cn_h outn_h 0 2p
Cwp_h outp_h 0 30f
Cwn_h outn_h 0 30f

* LOW RANGE
Vdd_l vdd_l 0 {vdd}
Iib_l ib_l 0 2.5u
Rp_l sigp inp_l 100
Rn_l sign inn_l 100
Xl vdd_l 0 inp_l inn_l outp_l outn_l ib_l vcm range_low hold en ota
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
