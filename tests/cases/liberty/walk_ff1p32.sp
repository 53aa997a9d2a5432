* Independent bench: pin capacitance at 1.32 V ff -40 C; input slew 0.0186 ns (ramp 31 ps), 1 fF.
* Sixteen 4 ns slots; in slot k one input moves at 4k+0.1 ns. The charge each input source gives
* over its slot, over VDD, is that transition's capacitance; a pin's rise (fall) capacitance is
* the mean over its rising (falling) transitions. Slots: 1 D+ 2 CLK+ 3 D- 4 CLK- 5 RESET_B+
* 6 D+ 7 D- 8 CLK+ (captures 0) 9 D+ 10 CLK- 11 CLK+ (captures 1) 12 D- 13 CLK- 14 D+ 15 RESET_B-.
* The stimulus of walk_1p20.sp on the same time scale (ff delays are 0.6-0.9x those at tt).
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
VDD vdd 0 1.32
VD d 0 PWL(0 0 4.0845n 0 4.1155n 1.32 12.0845n 1.32 12.1155n 0 24.0845n 0 24.1155n 1.32 28.0845n 1.32 28.1155n 0 36.0845n 0 36.1155n 1.32 48.0845n 1.32 48.1155n 0 56.0845n 0 56.1155n 1.32)
VCLK clk 0 PWL(0 0 8.0845n 0 8.1155n 1.32 16.0845n 1.32 16.1155n 0 32.0845n 0 32.1155n 1.32 40.0845n 1.32 40.1155n 0 44.0845n 0 44.1155n 1.32 52.0845n 1.32 52.1155n 0)
VRB rb 0 PWL(0 0 20.0845n 0 20.1155n 1.32 60.0845n 1.32 60.1155n 0)
X1 q clk d rb vdd 0 dut
CL q 0 1f
.tran 5p 64n 0 5p
.meas tran qd1 integ i(vd) from=4n to=8n
.meas tran qd3 integ i(vd) from=12n to=16n
.meas tran qd6 integ i(vd) from=24n to=28n
.meas tran qd7 integ i(vd) from=28n to=32n
.meas tran qd9 integ i(vd) from=36n to=40n
.meas tran qd12 integ i(vd) from=48n to=52n
.meas tran qd14 integ i(vd) from=56n to=60n
.meas tran qclk2 integ i(vclk) from=8n to=12n
.meas tran qclk4 integ i(vclk) from=16n to=20n
.meas tran qclk8 integ i(vclk) from=32n to=36n
.meas tran qclk10 integ i(vclk) from=40n to=44n
.meas tran qclk11 integ i(vclk) from=44n to=48n
.meas tran qclk13 integ i(vclk) from=52n to=56n
.meas tran qrb5 integ i(vrb) from=20n to=24n
.meas tran qrb15 integ i(vrb) from=60n to=64n
.end
