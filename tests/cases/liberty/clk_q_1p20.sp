* Independent bench: skaff_dfr_1 CLK->Q at 1.2 V tt 25 C. The table point comes in params.spice:
* clk_ramp (the CLK slew's 0-100% ramp) and load (on Q). CLK rises at 5 ns (50%), falls at
* 10 ns, rises at 15 ns; Q rises at the first rise (D=1), falls at the second (D=0).
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 1.2
VRB rb 0 PWL(0 0 1n 0 1.02n 1.2)
VD d 0 PWL(0 1.2 12n 1.2 12.02n 0)
VCLK clk 0 PWL(0 0 {5n-clk_ramp/2} 0 {5n+clk_ramp/2} 1.2 {10n-clk_ramp/2} 1.2 {10n+clk_ramp/2} 0 {15n-clk_ramp/2} 0 {15n+clk_ramp/2} 1.2)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 2p 20n 0 5p
.meas tran cq_rise trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 rise=1
.meas tran cq_fall trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 fall=1
.meas tran tr_rise trig v(q) val=0.24 rise=1 targ v(q) val=0.96 rise=1
.meas tran tr_fall trig v(q) val=0.96 fall=1 targ v(q) val=0.24 fall=1
.meas tran q_before_clk_fall find v(q) at=9.7n
.meas tran q_after_clk_fall find v(q) at=11.9n
.end
