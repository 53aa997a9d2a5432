* The ss 1.08 V 125 C twin of clear_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: RESET_B->Q clear at 1.2 V tt 25 C. The table point comes in params.spice:
* rb_ramp (the RESET_B slew's 0-100% ramp) and load (on Q). Q is set by CLK rising at 3 ns;
* clear once with CLK low (RESET_B falls at 9 ns) and once with CLK high (17 ns, after Q is set
* again at 14 ns); RESET_B rising (12 ns) must not move Q.
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 1.08
VD d 0 1.08
VCLK clk 0 PWL(0 0 2.99n 0 3.01n 1.08 5.99n 1.08 6.01n 0 13.99n 0 14.01n 1.08)
VRB rb 0 PWL(0 0 1n 0 1.02n 1.08 {9n-rb_ramp/2} 1.08 {9n+rb_ramp/2} 0 11.99n 0 12.01n 1.08 {17n-rb_ramp/2} 1.08 {17n+rb_ramp/2} 0)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 2p 20n 0 5p
.meas tran clear_clk_low trig v(rb) val=0.54 fall=1 targ v(q) val=0.54 fall=1
.meas tran clear_clk_high trig v(rb) val=0.54 fall=2 targ v(q) val=0.54 fall=2
.meas tran tf_clk_low trig v(q) val=0.864 fall=1 targ v(q) val=0.216 fall=1
.meas tran tf_clk_high trig v(q) val=0.864 fall=2 targ v(q) val=0.216 fall=2
.meas tran q_before_rb_rise find v(q) at=11.9n
.meas tran q_after_rb_rise find v(q) at=13.9n
.end
