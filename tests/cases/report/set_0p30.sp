* Set arc bench: a flop with set and reset (dut.spice, .subckt dut Q CLK D RESET_B SET_B VDD VSS)
* at 0.3 V tt 25 C, 5 fF on Q. RESET_B low from 0 clears Q and is released at 1u; the clock stays
* low and D low; SET_B falls at 3u (a 10 ns ramp, as the report's bench: a thousandth of its 10u
* period) and Q rises. Measured: SET_B's 50% to Q's 50%.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
VDD vdd 0 0.3
VCLK clk 0 0
VD d 0 0
VRB rb 0 PWL(0 0 0.995u 0 1.005u 0.3)
VSB sb 0 PWL(0 0.3 2.995u 0.3 3.005u 0)
X1 q clk d rb sb vdd 0 dut
CQ q 0 5f
.tran 5n 8u
.meas tran q_cleared find v(q) at=2.9u
.meas tran set_rise trig v(sb) val=0.15 fall=1 targ v(q) val=0.15 rise=1
.meas tran q_set find v(q) at=8u
.end
