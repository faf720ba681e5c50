.subckt biquad VDD VSS INP INN OUTP OUTN CODE4 CODE3 CODE2 CODE1 CODE0 RANGE IB1 IB2 IB3 IB4 VCM HOLD EN

* TRANSCONDUCTORS
* V1 is the output node (OUTP, OUTN). Signs come from crossed wires: GQ feeds V1
* back onto itself as a resistor 1/GQ, G3 returns V2 to V1 inverted.
Xg1 VDD VSS INP INN OUTP OUTN IB1 VCM RANGE HOLD EN ota_q
Xgq VDD VSS OUTN OUTP OUTP OUTN IB2 VCM RANGE HOLD EN ota_q
Xg2 VDD VSS OUTP OUTN v2p v2n IB3 VCM RANGE HOLD EN ota
Xg3 VDD VSS v2n v2p OUTP OUTN IB4 VCM RANGE HOLD EN ota

* TUNING ARRAYS
Xc1 VDD VSS OUTP OUTN park CODE4 CODE3 CODE2 CODE1 CODE0 cap_array
Xc2 VDD VSS v2p v2n park CODE4 CODE3 CODE2 CODE1 CODE0 cap_array

* PLATE PARKING
* Off plates (up to 14 pF) park on their own divider so that VCM stays light and fast. The
* net is tied to VCM while HOLD is high, so every plate starts a wake at VCM.
XMpark_in enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpark_ip enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpark_on park_top enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRpark1 park_top park_mid VSS sky130_fd_pr__res_high_po w=0.35 l=153.1
XRpark2 park_mid park VSS sky130_fd_pr__res_high_po w=0.35 l=153.1
XRpark3 park VSS VSS sky130_fd_pr__res_high_po w=0.35 l=153.1
XMpark_hold park HOLD VCM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIXED CAPACITANCE
* V1 carries three OTA outputs and two OTA inputs against one of each on V2,
* so V2 takes more fixed MIM to hold both nodes equal at code 0.
Xf1p OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
Xf1n OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3
Xf2p v2p VSS sky130_fd_pr__cap_mim_m3_1 w=29.1 l=29.1
Xf2n v2n VSS sky130_fd_pr__cap_mim_m3_1 w=29.1 l=29.1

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
Cw_park park VSS 30f
.ends biquad
