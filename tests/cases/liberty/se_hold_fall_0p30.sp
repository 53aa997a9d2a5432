* Independent bench: hold_rising, fall_constraint on SE (SE falls after CLK) of sdfr_1
* at 0.3 V tt 25 C, 1 fF.
* Q = 0 (reset); D = 0, SI = 1, SE = 1: the checked edge at t_clk (ramp clk_ramp) captures SI = 1
* (Q rises). XR: SE stays 1; XP, XF: SE falls (ramp pin_ramp, 50%) off_pass, off_fail after
* t_clk (before it if negative): too early, the edge captures D = 0.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=6u
VDD vdd 0 0.3
VRB rb 0 PWL(0 0 500n 0 510n 0.3)
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.3)
VD d 0 0
VSI si 0 0.3
VSER ser 0 0.3
VSEP sep 0 PWL(0 0.3 {t_clk+off_pass-pin_ramp/2} 0.3 {t_clk+off_pass+pin_ramp/2} 0)
VSEF sef 0 PWL(0 0.3 {t_clk+off_fail-pin_ramp/2} 0.3 {t_clk+off_fail+pin_ramp/2} 0)
XR qr clk d si ser rb vdd 0 dut
XP qp clk d si sep rb vdd 0 dut
XF qf clk d si sef rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2n 9u 0 10n
.meas tran cq_ref trig v(clk) val=0.15 rise=1 targ v(qr) val=0.15 rise=1
.meas tran cq_pass trig v(clk) val=0.15 rise=1 targ v(qp) val=0.15 rise=1
.meas tran cq_fail trig v(clk) val=0.15 rise=1 targ v(qf) val=0.15 rise=1
.meas tran end_pass find v(qp) at=9u
.meas tran end_fail find v(qf) at=9u
.end
