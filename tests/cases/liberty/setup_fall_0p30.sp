* Independent bench: setup_rising, fall_constraint (D falls before CLK) at 0.3 V tt 25 C, 1 fF.
* Q is set to 1 by a fast CLK edge at 1 us; CLK falls at 1.8 us; the checked edge (ramp
* clk_ramp) is at t_clk. XR: D falls at 1.9 us; XP, XF: D falls (ramp pin_ramp, 50%)
* off_pass, off_fail before t_clk. Q must fall.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=5u
VDD vdd 0 0.3
VRB rb 0 PWL(0 0 0.5u 0 0.51u 0.3)
VCLK clk 0 PWL(0 0 0.995u 0 1.005u 0.3 1.795u 0.3 1.805u 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.3)
VDR dr 0 PWL(0 0.3 1.895u 0.3 1.905u 0)
VDP dp 0 PWL(0 0.3 {t_clk-off_pass-pin_ramp/2} 0.3 {t_clk-off_pass+pin_ramp/2} 0)
VDF df 0 PWL(0 0.3 {t_clk-off_fail-pin_ramp/2} 0.3 {t_clk-off_fail+pin_ramp/2} 0)
XR qr clk dr rb vdd 0 dut
XP qp clk dp rb vdd 0 dut
XF qf clk df rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2n 8u 0 10n
.meas tran q_set find v(qr) at=1.8u
.meas tran cq_ref trig v(clk) val=0.15 rise=2 targ v(qr) val=0.15 fall=1
.meas tran cq_pass trig v(clk) val=0.15 rise=2 targ v(qp) val=0.15 fall=1
.meas tran cq_fail trig v(clk) val=0.15 rise=2 targ v(qf) val=0.15 fall=1
.meas tran end_pass find v(qp) at=8u
.meas tran end_fail find v(qf) at=8u
.end
