.subckt basetile VDD VSS INP INN OUTP OUTN CODE4 CODE3 CODE2 CODE1 CODE0 RANGE ENABLE CLK READY

Xseq CLK ENABLE RANGE bias_en hold range_q READY VDD VSS sequencer
Xbias VDD VSS bias_en range_q hold ib1 ib2 ib3 ib4 vcm bias
Xbiquad VDD VSS INP INN OUTP OUTN CODE4 CODE3 CODE2 CODE1 CODE0 range_q ib1 ib2 ib3 ib4 vcm hold bias_en biquad

* WIRE LOADS
* control lines run the length of the tile, about 300 um each
Cw_bias_en bias_en VSS 20f
Cw_hold hold VSS 20f
Cw_range_q range_q VSS 20f
.ends basetile
