* Independent bench: pin capacitance at 0.3 V tt 25 C; input slew 5 ns (ramp 8.333 ns), 1 fF.
* Sixteen 4 us slots; in slot k one input moves at 4k+0.1 us. The charge each input source gives
* over its slot, over VDD, is that transition's capacitance; a pin's rise (fall) capacitance is
* the mean over its rising (falling) transitions. Slots: 1 D+ 2 CLK+ 3 D- 4 CLK- 5 RESET_B+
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
.tran 10n 64u
.meas tran qd1 integ i(vd) from=4u to=8u
.meas tran qd3 integ i(vd) from=12u to=16u
.meas tran qd6 integ i(vd) from=24u to=28u
.meas tran qd7 integ i(vd) from=28u to=32u
.meas tran qd9 integ i(vd) from=36u to=40u
.meas tran qd12 integ i(vd) from=48u to=52u
.meas tran qd14 integ i(vd) from=56u to=60u
.meas tran qclk2 integ i(vclk) from=8u to=12u
.meas tran qclk4 integ i(vclk) from=16u to=20u
.meas tran qclk8 integ i(vclk) from=32u to=36u
.meas tran qclk10 integ i(vclk) from=40u to=44u
.meas tran qclk11 integ i(vclk) from=44u to=48u
.meas tran qclk13 integ i(vclk) from=52u to=56u
.meas tran qrb5 integ i(vrb) from=20u to=24u
.meas tran qrb15 integ i(vrb) from=60u to=64u
.end
