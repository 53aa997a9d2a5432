* The ss 1.08 V 125 C twin of power_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: internal energy at 1.2 V tt 25 C. The table point comes in params.spice:
* clk_ramp (the CLK slew's 0-100% ramp) and load (on Q).
* Windows of 3.5 ns: W1 CLK rises at 3 ns, Q rises | W2 CLK falls at 6.5 ns (Q = 1) | D falls at
* 9.6 ns, 2.4 ns left to settle | W3 CLK rises at 12.5 ns, Q falls | W4 CLK falls at 16 ns (Q = 0)
* | W5 CLK rises at 19.5 ns, Q stays 0.
* Internal energy of a window = 1.2 V x supply charge - leakage (mean of the quiet currents
* before and after, times 3.5 ns) - C V^2 when Q rises (the energy the load takes from VDD).
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 1.08
VRB rb 0 PWL(0 0 0.5n 0 0.52n 1.08)
VD d 0 PWL(0 1.08 9.59n 1.08 9.61n 0)
VCLK clk 0 PWL(0 0 {3n-clk_ramp/2} 0 {3n+clk_ramp/2} 1.08 {6.5n-clk_ramp/2} 1.08 {6.5n+clk_ramp/2} 0 {12.5n-clk_ramp/2} 0 {12.5n+clk_ramp/2} 1.08 {16n-clk_ramp/2} 1.08 {16n+clk_ramp/2} 0 {19.5n-clk_ramp/2} 0 {19.5n+clk_ramp/2} 1.08)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 2p 22.5n 0 5p
.meas tran qs1 integ i(vdd) from=2.5n to=6n
.meas tran qs2 integ i(vdd) from=6n to=9.5n
.meas tran qs3 integ i(vdd) from=12n to=15.5n
.meas tran qs4 integ i(vdd) from=15.5n to=19n
.meas tran qs5 integ i(vdd) from=19n to=22.5n
.meas tran i_pre1 avg i(vdd) from=2.2n to=2.5n
.meas tran i_end1 avg i(vdd) from=5.7n to=6n
.meas tran i_end2 avg i(vdd) from=9.2n to=9.5n
.meas tran i_pre3 avg i(vdd) from=11.7n to=12n
.meas tran i_end3 avg i(vdd) from=15.2n to=15.5n
.meas tran i_end4 avg i(vdd) from=18.7n to=19n
.meas tran i_end5 avg i(vdd) from=22.2n to=22.5n
.meas tran q_end1 find v(q) at=6n
.meas tran q_end3 find v(q) at=15.5n
.end
