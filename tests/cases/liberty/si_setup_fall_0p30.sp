* Independent bench: setup_rising, fall_constraint on SI (SI falls before CLK) of sdfr_1
* at 0.3 V tt 25 C, 1 fF.
* Q is set to 1 by a fast CLK edge at 1 us with SE = SI = 1 (D = 0); CLK falls at 2 us. XR: SI
* falls at 2.1 us (the reference clk-to-Q); XP, XF: SI falls (ramp pin_ramp, 50%) off_pass,
* off_fail before the checked edge at t_clk (ramp clk_ramp). Q must fall.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=6u
VDD vdd 0 0.3
VRB rb 0 PWL(0 0 500n 0 510n 0.3)
VCLK clk 0 PWL(0 0 995n 0 1.005u 0.3 1.995u 0.3 2.005u 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.3)
VD d 0 0
VSE se 0 0.3
VSIR sir 0 PWL(0 0.3 2.095u 0.3 2.105u 0)
VSIP sip 0 PWL(0 0.3 {t_clk-off_pass-pin_ramp/2} 0.3 {t_clk-off_pass+pin_ramp/2} 0)
VSIF sif 0 PWL(0 0.3 {t_clk-off_fail-pin_ramp/2} 0.3 {t_clk-off_fail+pin_ramp/2} 0)
XR qr clk d sir se rb vdd 0 dut
XP qp clk d sip se rb vdd 0 dut
XF qf clk d sif se rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2n 9u 0 10n
.meas tran q_set find v(qr) at=1.9u
.meas tran cq_ref trig v(clk) val=0.15 rise=2 targ v(qr) val=0.15 fall=1
.meas tran cq_pass trig v(clk) val=0.15 rise=2 targ v(qp) val=0.15 fall=1
.meas tran cq_fail trig v(clk) val=0.15 rise=2 targ v(qf) val=0.15 fall=1
.meas tran end_pass find v(qp) at=9u
.meas tran end_fail find v(qf) at=9u
.end
