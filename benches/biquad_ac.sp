biquad_ac: centre frequency, Q and code steps over all codes in both ranges

.include spice/ota.spice
.include spice/ota_q.spice
.include spice/biquad.spice

* SUPPLY AND CONTROLS
* Controls are static here, so each one is a level behind 1 kohm. Gains of 0 or 1
* on VDD are switched by alter.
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
Inext ibnext 0 dc 10u
Cnextp nextp 0 2p
Cnextn nextn 0 2p
Crp outp 0 30f
Crn outn 0 30f

* Each code's operating point costs more than its sweep. The direct Newton solve
* never converges on this netlist, so it is skipped for gmin stepping, which
* halves the time of every operating point.
.option noopiter

.control
set num_threads=1
set wr_singlescale

foreach high 1 0
  if $high = 1
    set range = high
    alter erange gain = 1
    alter inext dc = 10u
    set start = 2e6
    set stop = 100e6
  else
    set range = low
    alter erange gain = 0
    alter inext dc = 2.5u
    set start = 0.5e6
    set stop = 25e6
  end
  setplot const
  let code = 0
  while code < 32
    let bit = code
    alter ecode0 gain = bit - 2*floor(bit/2)
    let bit = floor(bit/2)
    alter ecode1 gain = bit - 2*floor(bit/2)
    let bit = floor(bit/2)
    alter ecode2 gain = bit - 2*floor(bit/2)
    let bit = floor(bit/2)
    alter ecode3 gain = bit - 2*floor(bit/2)
    let bit = floor(bit/2)
    alter ecode4 gain = bit - 2*floor(bit/2)
    ac dec 100 $start $stop
    let response = v(outp) - v(outn)
    set file = "bp_{$range}_{$&code}.txt"
    wrdata $file response
    destroy all
    setplot const
    let code = code + 1
  end
end
.endc
.end
