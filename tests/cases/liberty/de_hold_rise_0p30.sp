* Independent bench: hold_rising, rise_constraint on DE (DE rises after CLK) of dfre_1 at 0.3 V
* tt 25 C, 1 fF. Q is set to 1 by a fast CLK edge at 1 us with D = DE = 1; CLK falls at 2 us; D
* and DE fall at 2.1 us. The checked edge at t_clk (ramp clk_ramp) with DE = 0 keeps Q = 1; XP,
* XF: DE rises (ramp pin_ramp, 50%) off_pass, off_fail after t_clk (before it if negative). Late
* enough, Q stays above 90% of VDD (`trough`, its lowest level from 2.5 us on); too early, the
* edge captures D = 0.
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
VEP ep 0 PWL(0 0.3 2.095u 0.3 2.105u 0 {t_clk+off_pass-pin_ramp/2} 0 {t_clk+off_pass+pin_ramp/2} 0.3)
VEF ef 0 PWL(0 0.3 2.095u 0.3 2.105u 0 {t_clk+off_fail-pin_ramp/2} 0 {t_clk+off_fail+pin_ramp/2} 0.3)
XP qp clk d ep rb vdd 0 dut
XF qf clk d ef rb vdd 0 dut
CP qp 0 1f
CF qf 0 1f
.tran 2n 10u 0 10n
.meas tran q_set find v(qp) at=1.9u
.meas tran trough_pass min v(qp) from=2.5u to=10u
.meas tran trough_fail min v(qf) from=2.5u to=10u
.end
