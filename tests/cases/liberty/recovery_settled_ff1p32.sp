* Independent bench, step 2 of 2: recovery_rising (RESET_B rises before CLK) at 1.32 V ff -40 C,
* 1 fF, D = 1, from settled states (the nominal dfr_1; step 1: constraint_states_ff1p32.sp).
* XR (reference clk-to-Q) starts from the settled DC state of constraint_states_ff1p32.sp's XS3
* (D = 1, Q = 0, RESET_B high; states.spice: the test's .nodeset of each net inside it); XP, XF
* start from the operating point with RESET_B low (a state the inputs set alone) and RESET_B
* rises (ramp pin_ramp, 50%) off_pass, off_fail before t_clk. The checked CLK edge (ramp
* clk_ramp) at t_clk = 6 ns must capture 1 (Q rises). At most 5 ps a step.
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.include states.spice
.param t_clk=6n
VDD vdd 0 1.32
VD d 0 1.32
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.32)
VRR rr 0 1.32
VRP rp 0 PWL(0 0 {t_clk-off_pass-pin_ramp/2} 0 {t_clk-off_pass+pin_ramp/2} 1.32)
VRF rf 0 PWL(0 0 {t_clk-off_fail-pin_ramp/2} 0 {t_clk-off_fail+pin_ramp/2} 1.32)
XR qr clk d rr vdd 0 dut
XP qp clk d rp vdd 0 dut
XF qf clk d rf vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2p 13n 0 5p
.meas tran cq_ref trig v(clk) val=0.66 rise=1 targ v(qr) val=0.66 rise=1
.meas tran cq_pass trig v(clk) val=0.66 rise=1 targ v(qp) val=0.66 rise=1
.meas tran cq_fail trig v(clk) val=0.66 rise=1 targ v(qf) val=0.66 rise=1
.meas tran end_pass find v(qp) at=13n
.meas tran end_fail find v(qf) at=13n
.end
