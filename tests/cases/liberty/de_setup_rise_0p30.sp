* Independent bench: setup_rising, rise_constraint on DE (DE rises before CLK) of dfre_1 at
* 0.3 V tt 25 C, 1 fF. Q is set to 1 by a fast CLK edge at 1 us with D = DE = 1; CLK falls at
* 2 us; D and DE fall at 2.1 us (DE = 0 keeps Q = 1 against D = 0). XR: DE rises again at 2.6 us
* (settled: the reference clk-to-Q); XP, XF: DE rises (ramp pin_ramp, 50%) off_pass, off_fail
* before the checked edge at t_clk (ramp clk_ramp), which then captures D = 0: Q must fall.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=6u
VDD vdd 0 0.3
VRB rb 0 PWL(0 0 0.5u 0 0.51u 0.3)
VCLK clk 0 PWL(0 0 0.995u 0 1.005u 0.3 1.995u 0.3 2.005u 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.3)
VD d 0 PWL(0 0.3 2.095u 0.3 2.105u 0)
VER er 0 PWL(0 0.3 2.095u 0.3 2.105u 0 2.595u 0 2.605u 0.3)
VEP ep 0 PWL(0 0.3 2.095u 0.3 2.105u 0 {t_clk-off_pass-pin_ramp/2} 0 {t_clk-off_pass+pin_ramp/2} 0.3)
VEF ef 0 PWL(0 0.3 2.095u 0.3 2.105u 0 {t_clk-off_fail-pin_ramp/2} 0 {t_clk-off_fail+pin_ramp/2} 0.3)
XR qr clk d er rb vdd 0 dut
XP qp clk d ep rb vdd 0 dut
XF qf clk d ef rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2n 10u 0 10n
.meas tran q_set find v(qr) at=1.9u
.meas tran cq_ref trig v(clk) val=0.15 rise=2 targ v(qr) val=0.15 fall=1
.meas tran cq_pass trig v(clk) val=0.15 rise=2 targ v(qp) val=0.15 fall=1
.meas tran cq_fail trig v(clk) val=0.15 rise=2 targ v(qf) val=0.15 fall=1
.meas tran end_pass find v(qp) at=10u
.meas tran end_fail find v(qf) at=10u
.end
