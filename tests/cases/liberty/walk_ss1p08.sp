* The ss 1.08 V 125 C twin of walk_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: pin capacitance at 1.2 V tt 25 C; input slew 0.0186 ns (ramp 31 ps), 1 fF.
* Sixteen 4 ns slots; in slot k one input moves at 4k+0.1 ns. The charge each input source gives
* over its ramp (0 to 100%), over VDD, is that transition's
* capacitance (the charge the driver moves while it switches); a pin's rise (fall) capacitance
* is the mean over its rising (falling) transitions. The step is at most 1/20 of a ramp.
* Slots: 1 D+ 2 CLK+ 3 D- 4 CLK- 5 RESET_B+
* 6 D+ 7 D- 8 CLK+ (captures 0) 9 D+ 10 CLK- 11 CLK+ (captures 1) 12 D- 13 CLK- 14 D+ 15 RESET_B-.
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
VDD vdd 0 1.08
VD d 0 PWL(0 0 4.0845n 0 4.1155n 1.08 12.0845n 1.08 12.1155n 0 24.0845n 0 24.1155n 1.08 28.0845n 1.08 28.1155n 0 36.0845n 0 36.1155n 1.08 48.0845n 1.08 48.1155n 0 56.0845n 0 56.1155n 1.08)
VCLK clk 0 PWL(0 0 8.0845n 0 8.1155n 1.08 16.0845n 1.08 16.1155n 0 32.0845n 0 32.1155n 1.08 40.0845n 1.08 40.1155n 0 44.0845n 0 44.1155n 1.08 52.0845n 1.08 52.1155n 0)
VRB rb 0 PWL(0 0 20.0845n 0 20.1155n 1.08 60.0845n 1.08 60.1155n 0)
X1 q clk d rb vdd 0 dut
CL q 0 1f
* RESET_B's rise is measured on a second flop, from the operating point: X2's RESET_B rises
* in slot 1 with CLK and D low (the state of slot 5, settled, as the Liberty defines a move's
* start). In slot 5 an inner node of the reset stack has not settled since the clock fell
* (at 1.2 V the charge differs 2.7%, and moves further with slots 10x longer).
X2 q2 0 0 rb2 vdd 0 dut
CL2 q2 0 1f
VRB2 rb2 0 PWL(0 0 4.0845n 0 4.1155n 1.08)
.tran 1.5p 64n 0 1.5p
.meas tran qd1 integ i(vd) from=4.0845n to=4.1155n
.meas tran qd3 integ i(vd) from=12.0845n to=12.1155n
.meas tran qd6 integ i(vd) from=24.0845n to=24.1155n
.meas tran qd7 integ i(vd) from=28.0845n to=28.1155n
.meas tran qd9 integ i(vd) from=36.0845n to=36.1155n
.meas tran qd12 integ i(vd) from=48.0845n to=48.1155n
.meas tran qd14 integ i(vd) from=56.0845n to=56.1155n
.meas tran qclk2 integ i(vclk) from=8.0845n to=8.1155n
.meas tran qclk4 integ i(vclk) from=16.0845n to=16.1155n
.meas tran qclk8 integ i(vclk) from=32.0845n to=32.1155n
.meas tran qclk10 integ i(vclk) from=40.0845n to=40.1155n
.meas tran qclk11 integ i(vclk) from=44.0845n to=44.1155n
.meas tran qclk13 integ i(vclk) from=52.0845n to=52.1155n
.meas tran qrb1 integ i(vrb2) from=4.0845n to=4.1155n
.meas tran qrb15 integ i(vrb) from=60.0845n to=60.1155n
.end
