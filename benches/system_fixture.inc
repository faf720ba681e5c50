* Whole tile with the chip around it. The chip's controller drives CLK, ENABLE,
* RANGE and CODE through standard-cell buffers on their own supply, so the
* supply current measured in VDD is the tile's alone. Each deck sets the
* timeline parameters and its RANGE and CODE sources (range_s, code_s) before
* including this file.

.include spice/ota.spice
.include spice/ota_q.spice
.include spice/biquad.spice
.include spice/basetile.spice
.include build/extracted/sequencer.spice

* INTEGRATION
* The trapezoidal rule rang on the sequencer's latch nodes at the long steps of the low-range
* deck and flipped counter bits in some mismatch samples, so both decks integrate with Gear.
* KLU factors in a third of the time. Device bypass must stay off: it moved the sleep current
* by 40 % and lost the ring-down.
.option method=gear klu

* SUPPLIES
* VDD ramps from 0 V with ENABLE low; the drivers follow the same ramp.
VDD vdd 0 pwl(0 0 {t_ramp} {vdd})
* SUPPLY CHARGE
* qvdd counts 1 V per nC drawn from VDD, so a window's current does not depend on how the
* time points sample the spikes at each CLK edge. It is off at the operating point, where a
* source on it made Newton fail and left a state that moved the sleep current by 6 %.
Bqvdd qvdd 0 I = u(time) * i(VDD)
Cqvdd qvdd 0 1n
Rqvdd qvdd 0 1e12
Vio vio 0 pwl(0 0 {t_ramp} {vdd})

* CHIP CONTROLLER
* ENABLE, RANGE and CODE are launched on falling CLK edges (odd multiples of 10 ns).
Vclk clk_s 0 pulse(0 {vdd} 0 0.3n 0.3n 9.7n 20n)
Venable enable_s 0 pwl(0 0 {t_en1} 0 {t_en1+0.3n} {vdd} {t_off} {vdd} {t_off+0.3n} 0 {t_en2} 0 {t_en2+0.3n} {vdd})

Xclk_drv clk_s 0 0 vio vio clk sky130_fd_sc_hd__buf_2
Xen_drv enable_s 0 0 vio vio enable sky130_fd_sc_hd__buf_2
Xrange_drv range_s 0 0 vio vio range sky130_fd_sc_hd__buf_2
Xcode_drv code_s 0 0 vio vio code_all sky130_fd_sc_hd__buf_2
Xcode4_drv code_all 0 0 vio vio code4 sky130_fd_sc_hd__buf_1
Xcode3_drv code_all 0 0 vio vio code3 sky130_fd_sc_hd__buf_1
Xcode2_drv code_all 0 0 vio vio code2 sky130_fd_sc_hd__buf_1
Xcode1_drv code_all 0 0 vio vio code1 sky130_fd_sc_hd__buf_1
Xcode0_drv code_all 0 0 vio vio code0 sky130_fd_sc_hd__buf_1

* SIGNAL SOURCE
* differential step about VCM through 50 ohm, 1 ns edges
Vinp inp_s xtile.vcm pwl(0 0 {t_step} 0 {t_step+1n} {step/2})
Vinn inn_s xtile.vcm pwl(0 0 {t_step} 0 {t_step+1n} {-step/2})
Rinp inp_s inp 50
Rinn inn_s inn 50

* DUT
Xtile vdd 0 inp inn outp outn code4 code3 code2 code1 code0 range enable clk ready basetile

* LOADS
* The next stage is the next tile's ota_q and routing on the output, on the
* driver supply so that it stays out of the measured current. READY drives a
* chip flop input.
Xnext vio 0 outp outn nextp nextn ibnext xtile.vcm range 0 vio ota_q
Inext ibnext 0 dc {ib_next}
Cnextp nextp 0 2p
Cnextn nextn 0 2p
Crp outp 0 30f
Crn outn 0 30f
Xready_load ready 0 0 vio vio ready_seen sky130_fd_sc_hd__buf_1
Cw_ready ready 0 10f
