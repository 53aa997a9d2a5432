* The ss 1.08 V 125 C twin of setup_fall_settled_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench, step 2 of 2: setup_rising, fall_constraint (D falls before CLK) at 1.2 V tt
* 25 C, 1 fF, from settled states (the nominal dfr_1; step 1: constraint_states_1p20.sp).
* Every flop starts from the settled DC state of constraint_states_1p20.sp's flop named below
* (states.spice: the test's .nodeset of each net inside the flops; the inputs hold their levels
* from t = 0; RESET_B high). The checked CLK edge (ramp clk_ramp, the test's table point) is at
* t_clk = 6 ns (50%); a pin's ramp pin_ramp (0-100%). At most 5 ps a step: the push-out of the
* nominal cell is flat near its 10% point (at (0,3) 1.5% of clk-to-Q over 60 ps of offset), and
* 10 ps moved hold_fall's own figure by 5 ps, 5 ps by 0.7 ps against 2 ps.
* XR (reference clk-to-Q, from XS2: D = 0, Q = 1): D stays 0. XP, XF (from XS1: D = 1, Q = 1):
* D falls (50%) off_pass, off_fail before t_clk. Q must fall.
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
.include states.spice
.param t_clk=6n
VDD vdd 0 1.08
VRB rb 0 1.08
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.08)
VDR dr 0 0
VDP dp 0 PWL(0 1.08 {t_clk-off_pass-pin_ramp/2} 1.08 {t_clk-off_pass+pin_ramp/2} 0)
VDF df 0 PWL(0 1.08 {t_clk-off_fail-pin_ramp/2} 1.08 {t_clk-off_fail+pin_ramp/2} 0)
XR qr clk dr rb vdd 0 dut
XP qp clk dp rb vdd 0 dut
XF qf clk df rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2p 13n 0 5p
.meas tran q_set find v(qr) at=0.5n
.meas tran cq_ref trig v(clk) val=0.54 rise=1 targ v(qr) val=0.54 fall=1
.meas tran cq_pass trig v(clk) val=0.54 rise=1 targ v(qp) val=0.54 fall=1
.meas tran cq_fail trig v(clk) val=0.54 rise=1 targ v(qf) val=0.54 fall=1
.meas tran end_pass find v(qp) at=13n
.meas tran end_fail find v(qf) at=13n
.end
