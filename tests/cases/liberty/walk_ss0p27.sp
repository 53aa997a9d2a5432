* Independent bench: pin capacitance at 0.27 V ss -40 C; input slew 3 us (ramp 5 us), 1 fF.
* Sixteen 2.4 ms slots; in slot k one input moves at 2.4k+0.06 ms. The charge each input source
* gives over its slot, over VDD, is that transition's capacitance; a pin's rise (fall) capacitance is
* the mean over its rising (falling) transitions. Slots: 1 D+ 2 CLK+ 3 D- 4 CLK- 5 RESET_B+
* 6 D+ 7 D- 8 CLK+ (captures 0) 9 D+ 10 CLK- 11 CLK+ (captures 1) 12 D- 13 CLK- 14 D+ 15 RESET_B-.
* The stimulus of walk_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
VDD vdd 0 0.27
VD d 0 PWL(0 0 2457.5u 0 2462.5u 0.27 7257.5u 0.27 7262.5u 0 14457.5u 0 14462.5u 0.27 16857.5u 0.27 16862.5u 0 21657.5u 0 21662.5u 0.27 28857.5u 0.27 28862.5u 0 33657.5u 0 33662.5u 0.27)
VCLK clk 0 PWL(0 0 4857.5u 0 4862.5u 0.27 9657.5u 0.27 9662.5u 0 19257.5u 0 19262.5u 0.27 24057.5u 0.27 24062.5u 0 26457.5u 0 26462.5u 0.27 31257.5u 0.27 31262.5u 0)
VRB rb 0 PWL(0 0 12057.5u 0 12062.5u 0.27 36057.5u 0.27 36062.5u 0)
X1 q clk d rb vdd 0 dut
CL q 0 1f
.tran 3u 38400u 0 3u
.meas tran qd1 integ i(vd) from=2400u to=4800u
.meas tran qd3 integ i(vd) from=7200u to=9600u
.meas tran qd6 integ i(vd) from=14400u to=16800u
.meas tran qd7 integ i(vd) from=16800u to=19200u
.meas tran qd9 integ i(vd) from=21600u to=24000u
.meas tran qd12 integ i(vd) from=28800u to=31200u
.meas tran qd14 integ i(vd) from=33600u to=36000u
.meas tran qclk2 integ i(vclk) from=4800u to=7200u
.meas tran qclk4 integ i(vclk) from=9600u to=12000u
.meas tran qclk8 integ i(vclk) from=19200u to=21600u
.meas tran qclk10 integ i(vclk) from=24000u to=26400u
.meas tran qclk11 integ i(vclk) from=26400u to=28800u
.meas tran qclk13 integ i(vclk) from=31200u to=33600u
.meas tran qrb5 integ i(vrb) from=12000u to=14400u
.meas tran qrb15 integ i(vrb) from=36000u to=38400u
.end
