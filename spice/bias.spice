.subckt bias VDD VSS EN RANGE HOLD IB1 IB2 IB3 IB4 VCM

* Bias resistor length in um (res_high_po w=2). It sets the core current and G = 1/R of the
* core device, so f0 is centred here.
.param rbias_l = 51
* NMOS unit degeneration resistor, 50 kohm at w=0.69
.param rdeg_l = 105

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
* The M1/M2 offset adds straight to the resistor drop, and lvt has the worst Pelgrom slope in
* the kit. At a given L the ratio of that offset to the drop does not depend on W, so L = 3
* sets the matching and W sets the overdrive. M2 needs about the overdrive of M1 between the
* resistor and ngate: 3 um units ran M1 at 0.7 V and left M2 in triode at 1.62 V, so at ff,
* 85 C the core current fell 21 % from 1.98 to 1.62 V and Q at code 0 rose to 6.57. With 6 um
* units it falls 15 %. 12 um units cut that to 10 % but took the start-up past 150 ns at
* slow_cold, and a longer L leaves M3 too little headroom under pgate.
XM1_0 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM1_1 pgate pgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2_0 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2_1 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2_2 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2_3 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2_4 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2_5 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2_6 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM2_7 ngate pgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=6 l=3 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* In sleep the clamped ngate gives the lvt M2 its full VDD across, so a standard PMOS
* must block the resistor branch.
XMr_on rtop en_b VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 2 um wide, because at 0.35 um its own mismatch moved the core current 1.5 %
XRbias rtop rsrc VSS sky130_fd_pr__res_high_po w=2 l={rbias_l}

* NMOS UNITS
* Every unit is 5 uA through its own degeneration resistor and series switch. The 0.25 V drop
* (tt) divides the unit's threshold offset by four, and identical resistors keep every ratio
* exact at each corner. Six units a side carry 30 uA, which keeps the core fast enough to start
* inside the settle limit.
XM3_0 pgate ngate m3_0_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3_0 m3_0_d m3_0_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM3_0s m3_0_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_1 pgate ngate m3_1_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3_1 m3_1_d m3_1_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM3_1s m3_1_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_2 pgate ngate m3_2_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3_2 m3_2_d m3_2_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM3_2s m3_2_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_3 pgate ngate m3_3_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3_3 m3_3_d m3_3_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM3_3s m3_3_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_4 pgate ngate m3_4_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3_4 m3_4_d m3_4_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM3_4s m3_4_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3_5 pgate ngate m3_5_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3_5 m3_5_d m3_5_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM3_5s m3_5_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_0 ngate ngate m4_0_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4_0 m4_0_d m4_0_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM4_0s m4_0_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_1 ngate ngate m4_1_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4_1 m4_1_d m4_1_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM4_1s m4_1_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_2 ngate ngate m4_2_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4_2 m4_2_d m4_2_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM4_2s m4_2_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_3 ngate ngate m4_3_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4_3 m4_3_d m4_3_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM4_3s m4_3_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_4 ngate ngate m4_4_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4_4 m4_4_d m4_4_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM4_4s m4_4_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_5 ngate ngate m4_5_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4_5 m4_5_d m4_5_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XM4_5s m4_5_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* unit 0 is always on, units 1 to 3 add 15 uA in the high range.
* The HOLD group adds 20 uA while HOLD is high, so each OTA's mirror gates leave VDD
* and the OTA settles inside the precharge slot. It needs no matching, so four units
* share one device and a quarter of the unit resistor.
XMo1_0 IB1 ngate o1_0_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo1_0 o1_0_d o1_0_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo1_0s o1_0_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_1 IB1 ngate o1_1_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo1_1 o1_1_d o1_1_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo1_1s o1_1_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_2 IB1 ngate o1_2_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo1_2 o1_2_d o1_2_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo1_2s o1_2_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_3 IB1 ngate o1_3_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo1_3 o1_3_d o1_3_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo1_3s o1_3_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1_hold IB1 ngate o1_hold_d VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRo1_hold o1_hold_d o1_hold_s VSS sky130_fd_pr__res_high_po w=0.69 l=26.25
XMo1_holds o1_hold_s pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo2_0 IB2 ngate o2_0_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo2_0 o2_0_d o2_0_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo2_0s o2_0_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_1 IB2 ngate o2_1_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo2_1 o2_1_d o2_1_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo2_1s o2_1_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_2 IB2 ngate o2_2_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo2_2 o2_2_d o2_2_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo2_2s o2_2_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_3 IB2 ngate o2_3_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo2_3 o2_3_d o2_3_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo2_3s o2_3_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2_hold IB2 ngate o2_hold_d VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRo2_hold o2_hold_d o2_hold_s VSS sky130_fd_pr__res_high_po w=0.69 l=26.25
XMo2_holds o2_hold_s pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo3_0 IB3 ngate o3_0_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo3_0 o3_0_d o3_0_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo3_0s o3_0_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_1 IB3 ngate o3_1_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo3_1 o3_1_d o3_1_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo3_1s o3_1_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_2 IB3 ngate o3_2_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo3_2 o3_2_d o3_2_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo3_2s o3_2_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_3 IB3 ngate o3_3_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo3_3 o3_3_d o3_3_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo3_3s o3_3_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo3_hold IB3 ngate o3_hold_d VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRo3_hold o3_hold_d o3_hold_s VSS sky130_fd_pr__res_high_po w=0.69 l=26.25
XMo3_holds o3_hold_s pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMo4_0 IB4 ngate o4_0_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo4_0 o4_0_d o4_0_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo4_0s o4_0_s en_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_1 IB4 ngate o4_1_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo4_1 o4_1_d o4_1_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo4_1s o4_1_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_2 IB4 ngate o4_2_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo4_2 o4_2_d o4_2_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo4_2s o4_2_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_3 IB4 ngate o4_3_d VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRo4_3 o4_3_d o4_3_s VSS sky130_fd_pr__res_high_po w=0.69 l={rdeg_l}
XMo4_3s o4_3_s range_on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo4_hold IB4 ngate o4_hold_d VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRo4_hold o4_hold_d o4_hold_s VSS sky130_fd_pr__res_high_po w=0.69 l=26.25
XMo4_holds o4_hold_s pre_on VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
