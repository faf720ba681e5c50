.subckt cap_array VDD VSS P N PARK CODE4 CODE3 CODE2 CODE1 CODE0

* GATE DRIVERS
* L=0.5 throughout, because one device of each inverter stands off the full supply in sleep
XMdn0a code0_b CODE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp0a code0_b CODE0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn0b code0_on code0_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp0b code0_on code0_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn1a code1_b CODE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp1a code1_b CODE1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn1b code1_on code1_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp1b code1_on code1_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn2a code2_b CODE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp2a code2_b CODE2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn2b code2_on code2_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp2b code2_on code2_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn3a code3_b CODE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp3a code3_b CODE3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn3b code3_on code3_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp3b code3_on code3_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdn4a code4_b CODE4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdp4a code4_b CODE4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdn4b code4_on code4_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdp4b code4_on code4_b VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P SIDE
* bit 0
XMkp0 top_p0 code0_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp0n_0 P code0_on top_p0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp0p_0 P code0_b top_p0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp0_0 top_p0 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
* bit 1
XMkp1 top_p1 code1_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp1n_0 P code1_on top_p1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp1p_0 P code1_b top_p1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp1_0 top_p1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp1n_1 P code1_on top_p1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp1p_1 P code1_b top_p1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp1_1 top_p1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
* bit 2
XMkp2 top_p2 code2_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp2n_0 P code2_on top_p2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp2p_0 P code2_b top_p2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp2_0 top_p2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp2n_1 P code2_on top_p2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp2p_1 P code2_b top_p2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp2_1 top_p2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp2n_2 P code2_on top_p2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp2p_2 P code2_b top_p2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp2_2 top_p2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp2n_3 P code2_on top_p2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp2p_3 P code2_b top_p2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp2_3 top_p2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
* bit 3
XMkp3 top_p3 code3_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp3n_0 P code3_on top_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp3p_0 P code3_b top_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp3_0 top_p3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp3n_1 P code3_on top_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp3p_1 P code3_b top_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp3_1 top_p3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp3n_2 P code3_on top_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp3p_2 P code3_b top_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp3_2 top_p3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp3n_3 P code3_on top_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp3p_3 P code3_b top_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp3_3 top_p3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp3n_4 P code3_on top_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp3p_4 P code3_b top_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp3_4 top_p3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp3n_5 P code3_on top_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp3p_5 P code3_b top_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp3_5 top_p3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp3n_6 P code3_on top_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp3p_6 P code3_b top_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp3_6 top_p3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp3n_7 P code3_on top_p3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp3p_7 P code3_b top_p3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp3_7 top_p3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
* bit 4
XMkp4 top_p4 code4_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsp4n_0 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_0 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_0 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_1 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_1 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_1 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_2 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_2 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_2 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_3 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_3 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_3 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_4 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_4 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_4 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_5 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_5 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_5 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_6 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_6 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_6 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_7 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_7 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_7 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_8 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_8 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_8 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_9 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_9 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_9 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_10 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_10 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_10 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_11 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_11 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_11 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_12 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_12 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_12 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_13 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_13 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_13 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_14 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_14 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_14 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsp4n_15 P code4_on top_p4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsp4p_15 P code4_b top_p4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCp4_15 top_p4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82

* N SIDE
* bit 0
XMkn0 top_n0 code0_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn0n_0 N code0_on top_n0 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn0p_0 N code0_b top_n0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn0_0 top_n0 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
* bit 1
XMkn1 top_n1 code1_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn1n_0 N code1_on top_n1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn1p_0 N code1_b top_n1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn1_0 top_n1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn1n_1 N code1_on top_n1 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn1p_1 N code1_b top_n1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn1_1 top_n1 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
* bit 2
XMkn2 top_n2 code2_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn2n_0 N code2_on top_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn2p_0 N code2_b top_n2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn2_0 top_n2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn2n_1 N code2_on top_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn2p_1 N code2_b top_n2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn2_1 top_n2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn2n_2 N code2_on top_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn2p_2 N code2_b top_n2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn2_2 top_n2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn2n_3 N code2_on top_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn2p_3 N code2_b top_n2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn2_3 top_n2 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
* bit 3
XMkn3 top_n3 code3_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn3n_0 N code3_on top_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn3p_0 N code3_b top_n3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn3_0 top_n3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn3n_1 N code3_on top_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn3p_1 N code3_b top_n3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn3_1 top_n3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn3n_2 N code3_on top_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn3p_2 N code3_b top_n3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn3_2 top_n3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn3n_3 N code3_on top_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn3p_3 N code3_b top_n3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn3_3 top_n3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn3n_4 N code3_on top_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn3p_4 N code3_b top_n3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn3_4 top_n3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn3n_5 N code3_on top_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn3p_5 N code3_b top_n3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn3_5 top_n3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn3n_6 N code3_on top_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn3p_6 N code3_b top_n3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn3_6 top_n3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn3n_7 N code3_on top_n3 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn3p_7 N code3_b top_n3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn3_7 top_n3 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
* bit 4
XMkn4 top_n4 code4_b PARK VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsn4n_0 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_0 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_0 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_1 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_1 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_1 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_2 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_2 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_2 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_3 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_3 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_3 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_4 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_4 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_4 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_5 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_5 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_5 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_6 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_6 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_6 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_7 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_7 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_7 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_8 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_8 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_8 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_9 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_9 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_9 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_10 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_10 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_10 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_11 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_11 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_11 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_12 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_12 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_12 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_13 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_13 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_13 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_14 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_14 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_14 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82
XMsn4n_15 N code4_on top_n4 VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMsn4p_15 N code4_b top_n4 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCn4_15 top_n4 VSS sky130_fd_pr__cap_mim_m3_1 w=6.82 l=6.82

.ends cap_array
