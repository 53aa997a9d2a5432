* The ss 1.08 V 125 C twin of hold_fall_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: hold_rising, fall_constraint (D falls after CLK) at 1.2 V tt 25 C, 1 fF.
* D = 1; the checked edge (ramp clk_ramp) at t_clk captures 1 (Q rises). XR: D stays 1;
* XP, XF: D falls (ramp pin_ramp, 50%) off_pass, off_fail after t_clk (before it if negative).
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=8n
VDD vdd 0 1.08
VRB rb 0 PWL(0 0 0.5n 0 0.52n 1.08)
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.08)
VDR dr 0 1.08
VDP dp 0 PWL(0 1.08 {t_clk+off_pass-pin_ramp/2} 1.08 {t_clk+off_pass+pin_ramp/2} 0)
VDF df 0 PWL(0 1.08 {t_clk+off_fail-pin_ramp/2} 1.08 {t_clk+off_fail+pin_ramp/2} 0)
XR qr clk dr rb vdd 0 dut
XP qp clk dp rb vdd 0 dut
XF qf clk df rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2p 16n 0 10p
.meas tran cq_ref trig v(clk) val=0.54 rise=1 targ v(qr) val=0.54 rise=1
.meas tran cq_pass trig v(clk) val=0.54 rise=1 targ v(qp) val=0.54 rise=1
.meas tran cq_fail trig v(clk) val=0.54 rise=1 targ v(qf) val=0.54 rise=1
.meas tran end_pass find v(qp) at=16n
.meas tran end_fail find v(qf) at=16n
.end
