* Independent bench: pin capacitance at 0.3 V tt 25 C; input slew 5 ns (ramp 8.333 ns), 1 fF.
* Sixteen 4 us slots; in slot k one input moves at 4k+0.1 us. The charge each input source gives
* over its ramp (0 to 100%), over VDD, is that transition's
* capacitance (the charge the driver moves while it switches); a pin's rise (fall) capacitance
* is the mean over its rising (falling) transitions. The step is at most 1/20 of a ramp.
* Slots: 1 D+ 2 CLK+ 3 D- 4 CLK- 5 RESET_B+
* 6 D+ 7 D- 8 CLK+ (captures 0) 9 D+ 10 CLK- 11 CLK+ (captures 1) 12 D- 13 CLK- 14 D+ 15 RESET_B-.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
VDD vdd 0 0.3
VD d 0 PWL(0 0 4.095833u 0 4.104167u 0.3 12.09583u 0.3 12.10417u 0 24.09583u 0 24.10417u 0.3 28.09583u 0.3 28.10417u 0 36.09583u 0 36.10417u 0.3 48.09583u 0.3 48.10417u 0 56.09583u 0 56.10417u 0.3)
VCLK clk 0 PWL(0 0 8.095833u 0 8.104167u 0.3 16.09583u 0.3 16.10417u 0 32.09583u 0 32.10417u 0.3 40.09583u 0.3 40.10417u 0 44.09583u 0 44.10417u 0.3 52.09583u 0.3 52.10417u 0)
VRB rb 0 PWL(0 0 20.09583u 0 20.10417u 0.3 60.09583u 0.3 60.10417u 0)
X1 q clk d rb vdd 0 dut
CL q 0 1f
* RESET_B's rise is measured on a second flop, from the operating point: X2's RESET_B rises
* in slot 1 with CLK and D low (the state of slot 5, settled, as the Liberty defines a move's
* start). In slot 5 an inner node of the reset stack has not settled since the clock fell
* (at 1.2 V the charge differs 2.7%, and moves further with slots 10x longer).
X2 q2 0 0 rb2 vdd 0 dut
CL2 q2 0 1f
VRB2 rb2 0 PWL(0 0 4.095833u 0 4.104167u 0.3)
.tran 0.4n 64u 0 0.4n
.meas tran qd1 integ i(vd) from=4.095833u to=4.104167u
.meas tran qd3 integ i(vd) from=12.09583u to=12.10417u
.meas tran qd6 integ i(vd) from=24.09583u to=24.10417u
.meas tran qd7 integ i(vd) from=28.09583u to=28.10417u
.meas tran qd9 integ i(vd) from=36.09583u to=36.10417u
.meas tran qd12 integ i(vd) from=48.09583u to=48.10417u
.meas tran qd14 integ i(vd) from=56.09583u to=56.10417u
.meas tran qclk2 integ i(vclk) from=8.095833u to=8.104167u
.meas tran qclk4 integ i(vclk) from=16.09583u to=16.10417u
.meas tran qclk8 integ i(vclk) from=32.09583u to=32.10417u
.meas tran qclk10 integ i(vclk) from=40.09583u to=40.10417u
.meas tran qclk11 integ i(vclk) from=44.09583u to=44.10417u
.meas tran qclk13 integ i(vclk) from=52.09583u to=52.10417u
.meas tran qrb1 integ i(vrb2) from=4.095833u to=4.104167u
.meas tran qrb15 integ i(vrb) from=60.09583u to=60.10417u
.end
