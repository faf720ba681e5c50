.subckt biquad VDD VSS INP INN OUTP OUTN CODE4 CODE3 CODE2 CODE1 CODE0 RANGE IB1 IB2 IB3 IB4 VCM HOLD EN

* TRANSCONDUCTORS
* V1 is the output node (OUTP, OUTN). Signs come from crossed wires: GQ feeds V1
* back onto itself as a resistor 1/GQ, G3 returns V2 to V1 inverted.
Xg1 VDD VSS INP INN OUTP OUTN IB1 VCM RANGE HOLD EN ota_q
Xgq VDD VSS OUTN OUTP OUTP OUTN IB2 VCM RANGE HOLD EN ota_q
Xg2 VDD VSS OUTP OUTN v2p v2n IB3 VCM RANGE HOLD EN ota
Xg3 VDD VSS v2n v2p OUTP OUTN IB4 VCM RANGE HOLD EN ota

* TUNING ARRAYS
Xc1 VDD VSS OUTP OUTN VCM CODE4 CODE3 CODE2 CODE1 CODE0 cap_array
Xc2 VDD VSS v2p v2n VCM CODE4 CODE3 CODE2 CODE1 CODE0 cap_array

* FIXED CAPACITANCE
* V1 carries three OTA outputs and two OTA inputs against one of each on V2,
* so V2 takes more fixed MIM to hold both nodes equal at code 0.
Xf1p OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xf1n OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xf2p v2p VSS sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8
Xf2n v2n VSS sky130_fd_pr__cap_mim_m3_1 w=30.8 l=30.8

* WIRE LOADS
* about 200 um of metal 2 between four OTAs and two arrays
Cw_v1p OUTP VSS 25f
Cw_v1n OUTN VSS 25f
Cw_v2p v2p VSS 20f
Cw_v2n v2n VSS 20f
Cw_ib1 IB1 VSS 10f
Cw_ib2 IB2 VSS 10f
Cw_ib3 IB3 VSS 10f
Cw_ib4 IB4 VSS 10f
Cw_vcm VCM VSS 30f
.ends biquad
