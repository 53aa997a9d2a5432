* Independent bench: recovery_rising (RESET_B rises before CLK) at 0.27 V ss -40 C, 1 fF, D = 1.
* The checked CLK edge (ramp clk_ramp) at t_clk must capture 1 (Q rises). XR: RESET_B rises at
* 0.6 ms; XP, XF: RESET_B rises (ramp pin_ramp, 50%) off_pass, off_fail before t_clk.
* The stimulus of recovery_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=2400u
VDD vdd 0 0.27
VD d 0 0.27
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.27)
VRR rr 0 PWL(0 0 600u 0 606u 0.27)
VRP rp 0 PWL(0 0 {t_clk-off_pass-pin_ramp/2} 0 {t_clk-off_pass+pin_ramp/2} 0.27)
VRF rf 0 PWL(0 0 {t_clk-off_fail-pin_ramp/2} 0 {t_clk-off_fail+pin_ramp/2} 0.27)
XR qr clk d rr vdd 0 dut
XP qp clk d rp vdd 0 dut
XF qf clk d rf vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 1.2u 4200u 0 6u
.meas tran cq_ref trig v(clk) val=0.135 rise=1 targ v(qr) val=0.135 rise=1
.meas tran cq_pass trig v(clk) val=0.135 rise=1 targ v(qp) val=0.135 rise=1
.meas tran cq_fail trig v(clk) val=0.135 rise=1 targ v(qf) val=0.135 rise=1
.meas tran end_pass find v(qp) at=4200u
.meas tran end_fail find v(qf) at=4200u
.end
