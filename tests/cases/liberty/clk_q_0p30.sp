* Independent bench: skaff_dfr_1 CLK->Q at 0.3 V tt 25 C. The table point comes in params.spice:
* clk_ramp (the CLK slew's 0-100% ramp) and load (on Q). CLK rises at 5 us (50%), falls at
* 10 us, rises at 15 us. Q rises at the first CLK rise (D=1) and falls at the second (D=0):
* both directions on a rising CLK is the non_unate arc. A falling CLK must not move Q.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.3
VRB rb 0 PWL(0 0 1u 0 1.01667u 0.3)
VD d 0 PWL(0 0.3 12u 0.3 12.0167u 0)
VCLK clk 0 PWL(0 0 {5u-clk_ramp/2} 0 {5u+clk_ramp/2} 0.3 {10u-clk_ramp/2} 0.3 {10u+clk_ramp/2} 0 {15u-clk_ramp/2} 0 {15u+clk_ramp/2} 0.3)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 2n 20u 0 10n
.meas tran cq_rise trig v(clk) val=0.15 rise=1 targ v(q) val=0.15 rise=1
.meas tran cq_fall trig v(clk) val=0.15 rise=2 targ v(q) val=0.15 fall=1
.meas tran tr_rise trig v(q) val=0.06 rise=1 targ v(q) val=0.24 rise=1
.meas tran tr_fall trig v(q) val=0.24 fall=1 targ v(q) val=0.06 fall=1
.meas tran q_before_clk_fall find v(q) at=9.9u
.meas tran q_after_clk_fall find v(q) at=11.9u
.end
