* Independent bench: RESET_B->Q clear at 0.3 V tt 25 C. The table point comes in params.spice:
* rb_ramp (the RESET_B slew's 0-100% ramp) and load (on Q). Q is set by CLK rising at 3 us;
* clear once with CLK low (RESET_B falls at 9 us) and once with CLK high (17 us, after Q is set
* again at 14 us); RESET_B rising (12 us) must not move Q.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.3
VD d 0 0.3
VCLK clk 0 PWL(0 0 2.916667u 0 3.083333u 0.3 5.916667u 0.3 6.083333u 0 13.916667u 0 14.083333u 0.3)
VRB rb 0 PWL(0 0 1u 0 1.01667u 0.3 {9u-rb_ramp/2} 0.3 {9u+rb_ramp/2} 0 11.991667u 0 12.008333u 0.3 {17u-rb_ramp/2} 0.3 {17u+rb_ramp/2} 0)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 2n 20u 0 10n
.meas tran clear_clk_low trig v(rb) val=0.15 fall=1 targ v(q) val=0.15 fall=1
.meas tran clear_clk_high trig v(rb) val=0.15 fall=2 targ v(q) val=0.15 fall=2
.meas tran tf_clk_low trig v(q) val=0.24 fall=1 targ v(q) val=0.06 fall=1
.meas tran tf_clk_high trig v(q) val=0.24 fall=2 targ v(q) val=0.06 fall=2
.meas tran q_before_rb_rise find v(q) at=11.9u
.meas tran q_after_rb_rise find v(q) at=13.9u
.end
