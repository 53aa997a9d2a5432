* Independent bench: pin capacitance at 0.27 V ss -40 C; input slew 1.5 us (ramp 2.5 us), 1 fF.
* Sixteen 2.4 ms slots; in slot k one input moves at 2.4k+0.06 ms. The charge each input source
* gives over its ramp (0 to 100%), over VDD, is that transition's
* capacitance (the charge the driver moves while it switches); a pin's rise (fall) capacitance
* is the mean over its rising (falling) transitions. The step is at most 1/20 of a ramp.
* Slots: 1 D+ 2 CLK+ 3 D- 4 CLK- 5 RESET_B+
* 6 D+ 7 D- 8 CLK+ (captures 0) 9 D+ 10 CLK- 11 CLK+ (captures 1) 12 D- 13 CLK- 14 D+ 15 RESET_B-.
* The stimulus of walk_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
VDD vdd 0 0.27
VD d 0 PWL(0 0 2458.75u 0 2461.25u 0.27 7258.75u 0.27 7261.25u 0 14458.75u 0 14461.25u 0.27 16858.75u 0.27 16861.25u 0 21658.75u 0 21661.25u 0.27 28858.75u 0.27 28861.25u 0 33658.75u 0 33661.25u 0.27)
VCLK clk 0 PWL(0 0 4858.75u 0 4861.25u 0.27 9658.75u 0.27 9661.25u 0 19258.75u 0 19261.25u 0.27 24058.75u 0.27 24061.25u 0 26458.75u 0 26461.25u 0.27 31258.75u 0.27 31261.25u 0)
VRB rb 0 PWL(0 0 12058.75u 0 12061.25u 0.27 36058.75u 0.27 36061.25u 0)
X1 q clk d rb vdd 0 dut
CL q 0 1f
* RESET_B's rise is measured on a second flop, from the operating point: X2's RESET_B rises
* in slot 1 with CLK and D low (the state of slot 5, settled, as the Liberty defines a move's
* start). In slot 5 an inner node of the reset stack has not settled since the clock fell
* (at 1.2 V the charge differs 2.7%, and moves further with slots 10x longer).
X2 q2 0 0 rb2 vdd 0 dut
CL2 q2 0 1f
VRB2 rb2 0 PWL(0 0 2458.75u 0 2461.25u 0.27)
.tran 0.125u 38400u 0 0.125u
.meas tran qd1 integ i(vd) from=2458.75u to=2461.25u
.meas tran qd3 integ i(vd) from=7258.75u to=7261.25u
.meas tran qd6 integ i(vd) from=14458.75u to=14461.25u
.meas tran qd7 integ i(vd) from=16858.75u to=16861.25u
.meas tran qd9 integ i(vd) from=21658.75u to=21661.25u
.meas tran qd12 integ i(vd) from=28858.75u to=28861.25u
.meas tran qd14 integ i(vd) from=33658.75u to=33661.25u
.meas tran qclk2 integ i(vclk) from=4858.75u to=4861.25u
.meas tran qclk4 integ i(vclk) from=9658.75u to=9661.25u
.meas tran qclk8 integ i(vclk) from=19258.75u to=19261.25u
.meas tran qclk10 integ i(vclk) from=24058.75u to=24061.25u
.meas tran qclk11 integ i(vclk) from=26458.75u to=26461.25u
.meas tran qclk13 integ i(vclk) from=31258.75u to=31261.25u
.meas tran qrb1 integ i(vrb2) from=2458.75u to=2461.25u
.meas tran qrb15 integ i(vrb) from=36058.75u to=36061.25u
.end
