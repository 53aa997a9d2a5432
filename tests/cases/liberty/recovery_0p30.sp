* Independent bench: recovery_rising (RESET_B rises before CLK) at 0.3 V tt 25 C, 1 fF, D = 1.
* The checked CLK edge (ramp clk_ramp) at t_clk must capture 1 (Q rises). XR: RESET_B rises at
* 1 us; XP, XF: RESET_B rises (ramp pin_ramp, 50%) off_pass, off_fail before t_clk.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=4u
VDD vdd 0 0.3
VD d 0 0.3
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.3)
VRR rr 0 PWL(0 0 1u 0 1.01u 0.3)
VRP rp 0 PWL(0 0 {t_clk-off_pass-pin_ramp/2} 0 {t_clk-off_pass+pin_ramp/2} 0.3)
VRF rf 0 PWL(0 0 {t_clk-off_fail-pin_ramp/2} 0 {t_clk-off_fail+pin_ramp/2} 0.3)
XR qr clk d rr vdd 0 dut
XP qp clk d rp vdd 0 dut
XF qf clk d rf vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2n 7u 0 10n
.meas tran cq_ref trig v(clk) val=0.15 rise=1 targ v(qr) val=0.15 rise=1
.meas tran cq_pass trig v(clk) val=0.15 rise=1 targ v(qp) val=0.15 rise=1
.meas tran cq_fail trig v(clk) val=0.15 rise=1 targ v(qf) val=0.15 rise=1
.meas tran end_pass find v(qp) at=7u
.meas tran end_fail find v(qf) at=7u
.end
