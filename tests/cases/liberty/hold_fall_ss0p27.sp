* Independent bench: hold_rising, fall_constraint (D falls after CLK) at 0.27 V ss -40 C, 1 fF.
* D = 1; the checked edge (ramp clk_ramp) at t_clk captures 1 (Q rises). XR: D stays 1;
* XP, XF: D falls (ramp pin_ramp, 50%) off_pass, off_fail after t_clk (before it if negative).
* The stimulus of hold_fall_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=1800u
VDD vdd 0 0.27
VRB rb 0 PWL(0 0 300u 0 306u 0.27)
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.27)
VDR dr 0 0.27
VDP dp 0 PWL(0 0.27 {t_clk+off_pass-pin_ramp/2} 0.27 {t_clk+off_pass+pin_ramp/2} 0)
VDF df 0 PWL(0 0.27 {t_clk+off_fail-pin_ramp/2} 0.27 {t_clk+off_fail+pin_ramp/2} 0)
XR qr clk dr rb vdd 0 dut
XP qp clk dp rb vdd 0 dut
XF qf clk df rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 1.2u 3600u 0 6u
.meas tran cq_ref trig v(clk) val=0.135 rise=1 targ v(qr) val=0.135 rise=1
.meas tran cq_pass trig v(clk) val=0.135 rise=1 targ v(qp) val=0.135 rise=1
.meas tran cq_fail trig v(clk) val=0.135 rise=1 targ v(qf) val=0.135 rise=1
.meas tran end_pass find v(qp) at=3600u
.meas tran end_fail find v(qf) at=3600u
.end
