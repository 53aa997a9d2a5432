* The ss 1.08 V 125 C twin of clk_q_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: skaff_dfr_1 CLK->Q at 1.2 V tt 25 C. The table point comes in params.spice:
* clk_ramp (the CLK slew's 0-100% ramp) and load (on Q). CLK rises at 5 ns (50%), falls at
* 10 ns, rises at 15 ns; Q rises at the first rise (D=1), falls at the second (D=0).
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 1.08
VRB rb 0 PWL(0 0 1n 0 1.02n 1.08)
VD d 0 PWL(0 1.08 12n 1.08 12.02n 0)
VCLK clk 0 PWL(0 0 {5n-clk_ramp/2} 0 {5n+clk_ramp/2} 1.08 {10n-clk_ramp/2} 1.08 {10n+clk_ramp/2} 0 {15n-clk_ramp/2} 0 {15n+clk_ramp/2} 1.08)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 2p 20n 0 5p
.meas tran cq_rise trig v(clk) val=0.54 rise=1 targ v(q) val=0.54 rise=1
.meas tran cq_fall trig v(clk) val=0.54 rise=2 targ v(q) val=0.54 fall=1
.meas tran tr_rise trig v(q) val=0.216 rise=1 targ v(q) val=0.864 rise=1
.meas tran tr_fall trig v(q) val=0.864 fall=1 targ v(q) val=0.216 fall=1
.meas tran q_before_clk_fall find v(q) at=9.7n
.meas tran q_after_clk_fall find v(q) at=11.9n
.end
