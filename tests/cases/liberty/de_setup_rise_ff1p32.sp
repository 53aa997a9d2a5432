* Independent bench: setup_rising, rise_constraint on DE (DE rises before CLK) of dfre_1 at
* 1.32 V ff -40 C, 1 fF. Q is set to 1 by a fast CLK edge at 1.5 ns with D = DE = 1; CLK falls at
* 3 ns; D and DE fall at 3.5 ns (DE = 0 keeps Q = 1 against D = 0). XR: DE rises again at 4.5 ns
* (settled: the reference clk-to-Q); XP, XF: DE rises (ramp pin_ramp, 50%) off_pass, off_fail
* before the checked edge at t_clk (ramp clk_ramp), which then captures D = 0: Q must fall.
* The stimulus of de_setup_rise_1p20.sp on the same time scale (ff delays are 0.6-0.9x those at tt).
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=10n
VDD vdd 0 1.32
VRB rb 0 PWL(0 0 0.5n 0 0.52n 1.32)
VCLK clk 0 PWL(0 0 1.49n 0 1.51n 1.32 2.99n 1.32 3.01n 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.32)
VD d 0 PWL(0 1.32 3.49n 1.32 3.51n 0)
VER er 0 PWL(0 1.32 3.49n 1.32 3.51n 0 4.49n 0 4.51n 1.32)
VEP ep 0 PWL(0 1.32 3.49n 1.32 3.51n 0 {t_clk-off_pass-pin_ramp/2} 0 {t_clk-off_pass+pin_ramp/2} 1.32)
VEF ef 0 PWL(0 1.32 3.49n 1.32 3.51n 0 {t_clk-off_fail-pin_ramp/2} 0 {t_clk-off_fail+pin_ramp/2} 1.32)
XR qr clk d er rb vdd 0 dut
XP qp clk d ep rb vdd 0 dut
XF qf clk d ef rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2p 18n 0 5p
.meas tran q_set find v(qr) at=2.9n
.meas tran cq_ref trig v(clk) val=0.66 rise=2 targ v(qr) val=0.66 fall=1
.meas tran cq_pass trig v(clk) val=0.66 rise=2 targ v(qp) val=0.66 fall=1
.meas tran cq_fail trig v(clk) val=0.66 rise=2 targ v(qf) val=0.66 fall=1
.meas tran end_pass find v(qp) at=18n
.meas tran end_fail find v(qf) at=18n
.end
