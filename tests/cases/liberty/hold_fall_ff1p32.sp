* Independent bench: hold_rising, fall_constraint (D falls after CLK) at 1.32 V ff -40 C, 1 fF.
* D = 1; the checked edge (ramp clk_ramp) at t_clk captures 1 (Q rises). XR: D stays 1;
* XP, XF: D falls (ramp pin_ramp, 50%) off_pass, off_fail after t_clk (before it if negative).
* The stimulus of hold_fall_1p20.sp on the same time scale (ff delays are 0.6-0.9x those at tt).
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=8n
VDD vdd 0 1.32
VRB rb 0 PWL(0 0 0.5n 0 0.52n 1.32)
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.32)
VDR dr 0 1.32
VDP dp 0 PWL(0 1.32 {t_clk+off_pass-pin_ramp/2} 1.32 {t_clk+off_pass+pin_ramp/2} 0)
VDF df 0 PWL(0 1.32 {t_clk+off_fail-pin_ramp/2} 1.32 {t_clk+off_fail+pin_ramp/2} 0)
XR qr clk dr rb vdd 0 dut
XP qp clk dp rb vdd 0 dut
XF qf clk df rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2p 16n 0 5p
.meas tran cq_ref trig v(clk) val=0.66 rise=1 targ v(qr) val=0.66 rise=1
.meas tran cq_pass trig v(clk) val=0.66 rise=1 targ v(qp) val=0.66 rise=1
.meas tran cq_fail trig v(clk) val=0.66 rise=1 targ v(qf) val=0.66 rise=1
.meas tran end_pass find v(qp) at=16n
.meas tran end_fail find v(qf) at=16n
.end
