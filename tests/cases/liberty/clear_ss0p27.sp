* Independent bench: RESET_B->Q clear at 0.27 V ss -40 C. The table point comes in params.spice:
* rb_ramp (the RESET_B slew's 0-100% ramp) and load (on Q). Q is set by CLK rising at 1.8 ms;
* clear once with CLK low (RESET_B falls at 5.4 ms) and once with CLK high (10.2 ms, after Q is set
* again at 8.4 ms); RESET_B rising (7.2 ms) must not move Q.
* The stimulus of clear_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.27
VD d 0 0.27
VCLK clk 0 PWL(0 0 1750u 0 1850u 0.27 3550u 0.27 3650u 0 8350u 0 8450u 0.27)
VRB rb 0 PWL(0 0 600u 0 610u 0.27 {5400u-rb_ramp/2} 0.27 {5400u+rb_ramp/2} 0 7195u 0 7205u 0.27 {10200u-rb_ramp/2} 0.27 {10200u+rb_ramp/2} 0)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 1.2u 12000u 0 6u
.meas tran clear_clk_low trig v(rb) val=0.135 fall=1 targ v(q) val=0.135 fall=1
.meas tran clear_clk_high trig v(rb) val=0.135 fall=2 targ v(q) val=0.135 fall=2
.meas tran tf_clk_low trig v(q) val=0.216 fall=1 targ v(q) val=0.054 fall=1
.meas tran tf_clk_high trig v(q) val=0.216 fall=2 targ v(q) val=0.054 fall=2
.meas tran q_before_rb_rise find v(q) at=7140u
.meas tran q_after_rb_rise find v(q) at=8340u
.end
