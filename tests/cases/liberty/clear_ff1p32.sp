* Independent bench: RESET_B->Q clear at 1.32 V ff -40 C. The table point comes in params.spice:
* rb_ramp (the RESET_B slew's 0-100% ramp) and load (on Q). Q is set by CLK rising at 3 ns;
* clear once with CLK low (RESET_B falls at 9 ns) and once with CLK high (17 ns, after Q is set
* again at 14 ns); RESET_B rising (12 ns) must not move Q.
* The stimulus of clear_1p20.sp on the same time scale (ff delays are 0.6-0.9x those at tt).
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 1.32
VD d 0 1.32
VCLK clk 0 PWL(0 0 2.99n 0 3.01n 1.32 5.99n 1.32 6.01n 0 13.99n 0 14.01n 1.32)
VRB rb 0 PWL(0 0 1n 0 1.02n 1.32 {9n-rb_ramp/2} 1.32 {9n+rb_ramp/2} 0 11.99n 0 12.01n 1.32 {17n-rb_ramp/2} 1.32 {17n+rb_ramp/2} 0)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 2p 20n 0 5p
.meas tran clear_clk_low trig v(rb) val=0.66 fall=1 targ v(q) val=0.66 fall=1
.meas tran clear_clk_high trig v(rb) val=0.66 fall=2 targ v(q) val=0.66 fall=2
.meas tran tf_clk_low trig v(q) val=1.056 fall=1 targ v(q) val=0.264 fall=1
.meas tran tf_clk_high trig v(q) val=1.056 fall=2 targ v(q) val=0.264 fall=2
.meas tran q_before_rb_rise find v(q) at=11.9n
.meas tran q_after_rb_rise find v(q) at=13.9n
.end
