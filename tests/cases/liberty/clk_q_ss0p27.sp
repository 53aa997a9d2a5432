* Independent bench: skaff_dfr_1 CLK->Q at 0.27 V ss -40 C. The table point comes in params.spice:
* clk_ramp (the CLK slew's 0-100% ramp) and load (on Q). CLK rises at 3 ms (50%), falls at
* 6 ms, rises at 9 ms. Q rises at the first CLK rise (D=1) and falls at the second (D=0):
* both directions on a rising CLK is the non_unate arc. A falling CLK must not move Q.
* The stimulus of clk_q_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.27
VRB rb 0 PWL(0 0 600u 0 610u 0.27)
VD d 0 PWL(0 0.27 7200u 0.27 7210u 0)
VCLK clk 0 PWL(0 0 {3000u-clk_ramp/2} 0 {3000u+clk_ramp/2} 0.27 {6000u-clk_ramp/2} 0.27 {6000u+clk_ramp/2} 0 {9000u-clk_ramp/2} 0 {9000u+clk_ramp/2} 0.27)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 1.2u 12000u 0 6u
.meas tran cq_rise trig v(clk) val=0.135 rise=1 targ v(q) val=0.135 rise=1
.meas tran cq_fall trig v(clk) val=0.135 rise=2 targ v(q) val=0.135 fall=1
.meas tran tr_rise trig v(q) val=0.054 rise=1 targ v(q) val=0.216 rise=1
.meas tran tr_fall trig v(q) val=0.216 fall=1 targ v(q) val=0.054 fall=1
.meas tran q_before_clk_fall find v(q) at=5940u
.meas tran q_after_clk_fall find v(q) at=7140u
.end
