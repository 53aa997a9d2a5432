* Independent bench: setup_rising, fall_constraint on SI (SI falls before CLK) of sdfr_1
* at 0.27 V ss -40 C, 1 fF.
* Q is set to 1 by a fast CLK edge at 600 us with SE = SI = 1 (D = 0); CLK falls at 1200 us. XR: SI
* falls at 1260 us (the reference clk-to-Q); XP, XF: SI falls (ramp pin_ramp, 50%) off_pass,
* off_fail before the checked edge at t_clk (ramp clk_ramp). Q must fall.
* The stimulus of the 0.3 V twin on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=3600u
VDD vdd 0 0.27
VRB rb 0 PWL(0 0 300u 0 306u 0.27)
VCLK clk 0 PWL(0 0 597u 0 603u 0.27 1197u 0.27 1203u 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.27)
VD d 0 0
VSE se 0 0.27
VSIR sir 0 PWL(0 0.27 1257u 0.27 1263u 0)
VSIP sip 0 PWL(0 0.27 {t_clk-off_pass-pin_ramp/2} 0.27 {t_clk-off_pass+pin_ramp/2} 0)
VSIF sif 0 PWL(0 0.27 {t_clk-off_fail-pin_ramp/2} 0.27 {t_clk-off_fail+pin_ramp/2} 0)
XR qr clk d sir se rb vdd 0 dut
XP qp clk d sip se rb vdd 0 dut
XF qf clk d sif se rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 1.2u 5400u 0 6u
.meas tran q_set find v(qr) at=1140u
.meas tran cq_ref trig v(clk) val=0.135 rise=2 targ v(qr) val=0.135 fall=1
.meas tran cq_pass trig v(clk) val=0.135 rise=2 targ v(qp) val=0.135 fall=1
.meas tran cq_fail trig v(clk) val=0.135 rise=2 targ v(qf) val=0.135 fall=1
.meas tran end_pass find v(qp) at=5400u
.meas tran end_fail find v(qf) at=5400u
.end
