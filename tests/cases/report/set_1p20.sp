* Set arc bench: a flop with set and reset (dut.spice, .subckt dut Q CLK D RESET_B SET_B VDD VSS)
* at 1.2 V tt 25 C, 5 fF on Q. RESET_B low from 0 clears Q and is released at 2n; the clock stays
* low and D low; SET_B falls at 6n (a 20 ps ramp, as the report's bench: a thousandth of its 20n
* period) and Q rises. Measured: SET_B's 50% to Q's 50%.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
VDD vdd 0 1.2
VCLK clk 0 0
VD d 0 0
VRB rb 0 PWL(0 0 1.99n 0 2.01n 1.2)
VSB sb 0 PWL(0 1.2 5.99n 1.2 6.01n 0)
X1 q clk d rb sb vdd 0 dut
CQ q 0 5f
.tran 5p 16n
.meas tran q_cleared find v(q) at=5.9n
.meas tran set_rise trig v(sb) val=0.6 fall=1 targ v(q) val=0.6 rise=1
.meas tran q_set find v(q) at=16n
.end
