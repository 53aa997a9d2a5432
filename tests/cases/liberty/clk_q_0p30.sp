* Independent bench: skaff_dfr_1 CLK->Q at 0.3 V tt 25 C, CLK slew 100 ns (ramp 166.667 ns), load 8 fF.
* Q rises at the first CLK rise (D=1) and falls at the second (D=0): both directions on a rising
* CLK is the non_unate arc. A falling CLK must not move Q.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
VDD vdd 0 0.3
VRB rb 0 PWL(0 0 1u 0 1.01667u 0.3)
VD d 0 PWL(0 0.3 12u 0.3 12.0167u 0)
VCLK clk 0 PWL(0 0 4.916667u 0 5.083333u 0.3 9.916667u 0.3 10.083333u 0 14.916667u 0 15.083333u 0.3)
X1 q clk d rb vdd 0 dut
CL q 0 8f
.tran 2n 20u
.meas tran cq_rise trig v(clk) val=0.15 rise=1 targ v(q) val=0.15 rise=1
.meas tran cq_fall trig v(clk) val=0.15 rise=2 targ v(q) val=0.15 fall=1
.meas tran tr_rise trig v(q) val=0.06 rise=1 targ v(q) val=0.24 rise=1
.meas tran tr_fall trig v(q) val=0.24 fall=1 targ v(q) val=0.06 fall=1
.meas tran q_before_clk_fall find v(q) at=9.9u
.meas tran q_after_clk_fall find v(q) at=11.9u
.end
