* The ss 1.08 V 125 C twin of de_setup_fall_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: setup_rising, fall_constraint on DE (DE falls before CLK) of dfre_1 at
* 1.2 V tt 25 C, 1 fF. Q is set to 1 by a fast CLK edge at 1.5 ns with D = DE = 1; CLK falls at
* 3 ns; D falls at 3.5 ns (DE stays 1). XP, XF: DE falls (ramp pin_ramp, 50%) off_pass, off_fail
* before the checked edge at t_clk (ramp clk_ramp). In time, DE = 0 keeps Q = 1: Q stays above
* 90% of VDD (`trough`, its lowest level from 4 ns on); too late, the edge captures D = 0.
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=10n
VDD vdd 0 1.08
VRB rb 0 PWL(0 0 0.5n 0 0.52n 1.08)
VCLK clk 0 PWL(0 0 1.49n 0 1.51n 1.08 2.99n 1.08 3.01n 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.08)
VD d 0 PWL(0 1.08 3.49n 1.08 3.51n 0)
VEP ep 0 PWL(0 1.08 {t_clk-off_pass-pin_ramp/2} 1.08 {t_clk-off_pass+pin_ramp/2} 0)
VEF ef 0 PWL(0 1.08 {t_clk-off_fail-pin_ramp/2} 1.08 {t_clk-off_fail+pin_ramp/2} 0)
XP qp clk d ep rb vdd 0 dut
XF qf clk d ef rb vdd 0 dut
CP qp 0 1f
CF qf 0 1f
.tran 2p 18n 0 10p
.meas tran q_set find v(qp) at=2.9n
.meas tran trough_pass min v(qp) from=4n to=18n
.meas tran trough_fail min v(qf) from=4n to=18n
.end
