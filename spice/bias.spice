.subckt bias VDD VSS EN RANGE HOLD IB1 IB2 IB3 IB4 VCM

* Bias resistor length in um (res_high_po w=0.35). It sets the core current and G = 1/R of the
* core device, so f0 is centred here.
.param rbias_l = 12.1

* Logic and switches with VDD across them in sleep use L=0.5, because minimum-length
* devices leak tens of nA/um at fast_hot.

* CONTROL INVERTERS
XMien1n en_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMien1p en_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMien2n en_on en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMien2p en_on en_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMirange1n range_b RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMirange1p range_b RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMirange2n range_on range_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMirange2p range_on range_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* precharge enable, HOLD and EN
XMnand1 pre_b HOLD pre_mid VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnand2 pre_mid en_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnand3 pre_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMnand4 pre_b en_on VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Both precharge switches must open within about a nanosecond of each other as HOLD falls.
* Any one-sided overlap moves the loaded VCM by tens of mV, so the bottom switch has its own NOR.
XMihold_n hold_b HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMihold_p hold_b HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnor1 pre_on hold_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnor2 pre_on en_b VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnor3 nor_mid en_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnor4 pre_on hold_b nor_mid VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CORE
* K = 4 beta multiplier. Both PMOS are lvt like the OTA input pair, so gm(M1) = 1/R tracks there.
XM1_0 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM1_1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_0 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_1 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_2 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_3 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_4 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_5 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_6 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2_7 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* In sleep the clamped ngate gives the lvt M2 its full VDD across, so a standard PMOS
* must block the resistor branch.
XMr_on rtop en_b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRbias rtop rsrc VSS sky130_fd_pr__res_high_po w=0.35 l={rbias_l}
* NMOS units are 2.5 uA each, with a series switch so that every copy sees the same drop
XM3_0 pgate ngate m3_s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3s_0 m3_s0 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_1 pgate ngate m3_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3s_1 m3_s1 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_2 pgate ngate m3_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3s_2 m3_s2 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_3 pgate ngate m3_s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3s_3 m3_s3 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_0 ngate ngate m4_s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4s_0 m4_s0 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_1 ngate ngate m4_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4s_1 m4_s1 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_2 ngate ngate m4_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4s_2 m4_s2 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_3 ngate ngate m4_s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4s_3 m4_s3 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN CLAMPS
XMpg_off pgate en_on VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMng_off ngate en_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* kick sits high through sleep, so the core is pulled on as soon as EN rises. The long PMOS keeps
* the detector's running current near 0.3 uA.
XMdet_p kick ngate VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdet_n kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkick pgate kick kick_s VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkick_en kick_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUTS
* unit 0 is always on, units 1 to 3 add 7.5 uA in the high range.
* Units 4 to 7 add 10 uA while HOLD is high, so each OTA's mirror gates
* leave VDD and the OTA settles inside the precharge slot.
XMo1_0 IB1 ngate o1_s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1s_0 o1_s0 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_1 IB1 ngate o1_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1s_1 o1_s1 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_2 IB1 ngate o1_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1s_2 o1_s2 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_3 IB1 ngate o1_s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1s_3 o1_s3 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_4 IB1 ngate o1_s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1s_4 o1_s4 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_5 IB1 ngate o1_s5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1s_5 o1_s5 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_6 IB1 ngate o1_s6 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1s_6 o1_s6 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_7 IB1 ngate o1_s7 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1s_7 o1_s7 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_0 IB2 ngate o2_s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2s_0 o2_s0 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_1 IB2 ngate o2_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2s_1 o2_s1 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_2 IB2 ngate o2_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2s_2 o2_s2 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_3 IB2 ngate o2_s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2s_3 o2_s3 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_4 IB2 ngate o2_s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2s_4 o2_s4 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_5 IB2 ngate o2_s5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2s_5 o2_s5 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_6 IB2 ngate o2_s6 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2s_6 o2_s6 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_7 IB2 ngate o2_s7 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2s_7 o2_s7 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_0 IB3 ngate o3_s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3s_0 o3_s0 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_1 IB3 ngate o3_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3s_1 o3_s1 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_2 IB3 ngate o3_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3s_2 o3_s2 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_3 IB3 ngate o3_s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3s_3 o3_s3 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_4 IB3 ngate o3_s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3s_4 o3_s4 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_5 IB3 ngate o3_s5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3s_5 o3_s5 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_6 IB3 ngate o3_s6 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3s_6 o3_s6 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_7 IB3 ngate o3_s7 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3s_7 o3_s7 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_0 IB4 ngate o4_s0 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4s_0 o4_s0 en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_1 IB4 ngate o4_s1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4s_1 o4_s1 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_2 IB4 ngate o4_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4s_2 o4_s2 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_3 IB4 ngate o4_s3 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4s_3 o4_s3 range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_4 IB4 ngate o4_s4 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4s_4 o4_s4 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_5 IB4 ngate o4_s5 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4s_5 o4_s5 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_6 IB4 ngate o4_s6 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4s_6 o4_s6 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_7 IB4 ngate o4_s7 VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4s_7 o4_s7 pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM DIVIDER
* Three equal sections keep the 2:1 ratio exact. At 25 kohm Thevenin VCM recovers from the
* HOLD edge with a time constant of about 50 ns, well inside the settle slot, for 16 uA.
XMvcm_on vcm_top en_b VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRvcm1 vcm_top vcm_mid VSS sky130_fd_pr__res_high_po w=0.35 l=40.4
XRvcm2 vcm_mid VCM VSS sky130_fd_pr__res_high_po w=0.35 l=40.4
XRvcm3 VCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=40.4

* PRECHARGE DIVIDER
* about 1 mA and 400 ohm Thevenin, only while HOLD and EN are high
* The divider reaches VCM through one transmission gate, which opens at once
* when HOLD falls. The divider's own supply switches turn through series
* gate resistors some 30 ns later, so their order no longer shifts VCM.
XRpre_gate_top pre_b pre_b_slow VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRpre_gate_bot pre_on pre_on_slow VSS sky130_fd_pr__res_high_po w=0.35 l=100
XMpre_top pre_top pre_b_slow VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=0.5 ad=43.5 as=43.5 pd=300.6 ps=300.6
XRpre1 pre_top pre_mid1 VSS sky130_fd_pr__res_high_po w=5.73 l=9.52
XRpre2 pre_mid1 pre_tap VSS sky130_fd_pr__res_high_po w=5.73 l=9.52
XRpre3 pre_tap pre_bot VSS sky130_fd_pr__res_high_po w=5.73 l=9.52
XMpre_bot pre_bot pre_on_slow VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMpre_tn pre_tap pre_on VCM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpre_tp pre_tap pre_b VCM VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VCM DECOUPLING
* holds VCM against the gate charge of the precharge switch and the CMFB replicas
XCvcm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends bias
