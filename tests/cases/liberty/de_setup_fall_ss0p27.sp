* Independent bench: setup_rising, fall_constraint on DE (DE falls before CLK) of dfre_1 at
* 0.27 V ss -40 C, 1 fF. Q is set to 1 by a fast CLK edge at 0.6 ms with D = DE = 1; CLK falls at
* 1.2 ms; D falls at 1.26 ms (DE stays 1). XP, XF: DE falls (ramp pin_ramp, 50%) off_pass, off_fail
* before the checked edge at t_clk (ramp clk_ramp). In time, DE = 0 keeps Q = 1: Q stays above
* 90% of VDD (`trough`, its lowest level from 1.5 ms on); too late, the edge captures D = 0.
* The stimulus of de_setup_fall_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=3600u
VDD vdd 0 0.27
VRB rb 0 PWL(0 0 300u 0 306u 0.27)
VCLK clk 0 PWL(0 0 597u 0 603u 0.27 1197u 0.27 1203u 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.27)
VD d 0 PWL(0 0.27 1257u 0.27 1263u 0)
VEP ep 0 PWL(0 0.27 {t_clk-off_pass-pin_ramp/2} 0.27 {t_clk-off_pass+pin_ramp/2} 0)
VEF ef 0 PWL(0 0.27 {t_clk-off_fail-pin_ramp/2} 0.27 {t_clk-off_fail+pin_ramp/2} 0)
XP qp clk d ep rb vdd 0 dut
XF qf clk d ef rb vdd 0 dut
CP qp 0 1f
CF qf 0 1f
.tran 1.2u 6000u 0 6u
.meas tran q_set find v(qp) at=1140u
.meas tran trough_pass min v(qp) from=1500u to=6000u
.meas tran trough_fail min v(qf) from=1500u to=6000u
.end
