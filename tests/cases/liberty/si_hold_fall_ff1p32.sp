* Independent bench: hold_rising, fall_constraint on SI (SI falls after CLK) of sdfr_1
* at 1.32 V ff -40 C, 1 fF.
* Q = 0 (reset); D = 0, SE = 1, SI = 1: the checked edge at t_clk (ramp clk_ramp) captures 1
* (Q rises). XR: SI stays 1; XP, XF: SI falls (ramp pin_ramp, 50%) off_pass, off_fail after
* t_clk (before it if negative).
* The stimulus of the 1.2 V twin on the same time scale (ff delays are 0.6-0.9x those at tt).
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=6n
VDD vdd 0 1.32
VRB rb 0 PWL(0 0 500p 0 510p 1.32)
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.32)
VD d 0 0
VSE se 0 1.32
VSIR sir 0 1.32
VSIP sip 0 PWL(0 1.32 {t_clk+off_pass-pin_ramp/2} 1.32 {t_clk+off_pass+pin_ramp/2} 0)
VSIF sif 0 PWL(0 1.32 {t_clk+off_fail-pin_ramp/2} 1.32 {t_clk+off_fail+pin_ramp/2} 0)
XR qr clk d sir se rb vdd 0 dut
XP qp clk d sip se rb vdd 0 dut
XF qf clk d sif se rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2p 9n 0 5p
.meas tran cq_ref trig v(clk) val=0.66 rise=1 targ v(qr) val=0.66 rise=1
.meas tran cq_pass trig v(clk) val=0.66 rise=1 targ v(qp) val=0.66 rise=1
.meas tran cq_fail trig v(clk) val=0.66 rise=1 targ v(qf) val=0.66 rise=1
.meas tran end_pass find v(qp) at=9n
.meas tran end_fail find v(qf) at=9n
.end
