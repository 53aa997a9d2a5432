* Independent bench: skaff_dfr_1 CLK->Q at 1.32 V ff -40 C. The table point comes in params.spice:
* clk_ramp (the CLK slew's 0-100% ramp) and load (on Q). CLK rises at 5 ns (50%), falls at
* 10 ns, rises at 15 ns; Q rises at the first rise (D=1), falls at the second (D=0).
* The stimulus of clk_q_1p20.sp on the same time scale (ff delays are 0.6-0.9x those at tt).
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 1.32
VRB rb 0 PWL(0 0 1n 0 1.02n 1.32)
VD d 0 PWL(0 1.32 12n 1.32 12.02n 0)
VCLK clk 0 PWL(0 0 {5n-clk_ramp/2} 0 {5n+clk_ramp/2} 1.32 {10n-clk_ramp/2} 1.32 {10n+clk_ramp/2} 0 {15n-clk_ramp/2} 0 {15n+clk_ramp/2} 1.32)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 2p 20n 0 5p
.meas tran cq_rise trig v(clk) val=0.66 rise=1 targ v(q) val=0.66 rise=1
.meas tran cq_fall trig v(clk) val=0.66 rise=2 targ v(q) val=0.66 fall=1
.meas tran tr_rise trig v(q) val=0.264 rise=1 targ v(q) val=1.056 rise=1
.meas tran tr_fall trig v(q) val=1.056 fall=1 targ v(q) val=0.264 fall=1
.meas tran q_before_clk_fall find v(q) at=9.7n
.meas tran q_after_clk_fall find v(q) at=11.9n
.end
