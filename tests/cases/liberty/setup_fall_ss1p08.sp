* The ss 1.08 V 125 C twin of setup_fall_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: setup_rising, fall_constraint (D falls before CLK) at 1.2 V tt 25 C, 1 fF.
* Q is set to 1 by a fast CLK edge at 1.5 ns; CLK falls at 3 ns; the checked edge (ramp
* clk_ramp) is at t_clk. XR: D falls at 3.5 ns; XP, XF: D falls (ramp pin_ramp, 50%)
* off_pass, off_fail before t_clk. Q must fall.
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=10n
VDD vdd 0 1.08
VRB rb 0 PWL(0 0 0.5n 0 0.52n 1.08)
VCLK clk 0 PWL(0 0 1.49n 0 1.51n 1.08 2.99n 1.08 3.01n 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.08)
VDR dr 0 PWL(0 1.08 3.49n 1.08 3.51n 0)
VDP dp 0 PWL(0 1.08 {t_clk-off_pass-pin_ramp/2} 1.08 {t_clk-off_pass+pin_ramp/2} 0)
VDF df 0 PWL(0 1.08 {t_clk-off_fail-pin_ramp/2} 1.08 {t_clk-off_fail+pin_ramp/2} 0)
XR qr clk dr rb vdd 0 dut
XP qp clk dp rb vdd 0 dut
XF qf clk df rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2p 18n 0 10p
.meas tran q_set find v(qr) at=2.9n
.meas tran cq_ref trig v(clk) val=0.54 rise=2 targ v(qr) val=0.54 fall=1
.meas tran cq_pass trig v(clk) val=0.54 rise=2 targ v(qp) val=0.54 fall=1
.meas tran cq_fail trig v(clk) val=0.54 rise=2 targ v(qf) val=0.54 fall=1
.meas tran end_pass find v(qp) at=18n
.meas tran end_fail find v(qf) at=18n
.end
