* Independent bench: skaff_dfr_1 CLK->Q at 1.2 V tt 25 C, CLK slew 0.3294 ns (ramp 0.549 ns), load 64.8 fF.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
VDD vdd 0 1.2
VRB rb 0 PWL(0 0 1n 0 1.02n 1.2)
VD d 0 PWL(0 1.2 12n 1.2 12.02n 0)
VCLK clk 0 PWL(0 0 4.7255n 0 5.2745n 1.2 9.7255n 1.2 10.2745n 0 14.7255n 0 15.2745n 1.2)
X1 q clk d rb vdd 0 dut
CL q 0 64.8f
.tran 2p 20n
.meas tran cq_rise trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.meas tran cq_fall trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
.meas tran tr_rise trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1
.meas tran tr_fall trig v(q) val=0.96 fall=1 targ v(q) val=0.24 fall=1
.meas tran q_before_clk_fall find v(q) at=9.7n
.meas tran q_after_clk_fall find v(q) at=11.9n
.end
