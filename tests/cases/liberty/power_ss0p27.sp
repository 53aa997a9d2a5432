* Independent bench: internal energy at 0.27 V ss -40 C. The table point comes in params.spice:
* clk_ramp (the CLK slew's 0-100% ramp) and load (on Q).
* Windows of 2.1 ms: W1 CLK rises at 1.8 ms, Q rises | W2 CLK falls at 3.9 ms (Q = 1) | D falls at
* 5.76 ms, 1.44 ms left to settle | W3 CLK rises at 7.5 ms, Q falls | W4 CLK falls at 9.6 ms (Q = 0)
* | W5 CLK rises at 11.7 ms, Q stays 0.
* Internal energy of a window = 0.27 V x supply charge - leakage (mean of the quiet currents
* before and after, times 2.1 ms) - C V^2 when Q rises (the energy the load takes from VDD).
* The windows of power_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x), the table point from params.spice as in power_1p20.sp.
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.27
VRB rb 0 PWL(0 0 300u 0 306u 0.27)
VD d 0 PWL(0 0.27 5757u 0.27 5763u 0)
VCLK clk 0 PWL(0 0 {1800u-clk_ramp/2} 0 {1800u+clk_ramp/2} 0.27 {3900u-clk_ramp/2} 0.27 {3900u+clk_ramp/2} 0 {7500u-clk_ramp/2} 0 {7500u+clk_ramp/2} 0.27 {9600u-clk_ramp/2} 0.27 {9600u+clk_ramp/2} 0 {11700u-clk_ramp/2} 0 {11700u+clk_ramp/2} 0.27)
X1 q clk d rb vdd 0 dut
CL q 0 {load}
.tran 1.2u 13500u 0 3u
.meas tran qs1 integ i(vdd) from=1500u to=3600u
.meas tran qs2 integ i(vdd) from=3600u to=5700u
.meas tran qs3 integ i(vdd) from=7200u to=9300u
.meas tran qs4 integ i(vdd) from=9300u to=11400u
.meas tran qs5 integ i(vdd) from=11400u to=13500u
.meas tran i_pre1 avg i(vdd) from=1320u to=1500u
.meas tran i_end1 avg i(vdd) from=3420u to=3600u
.meas tran i_end2 avg i(vdd) from=5520u to=5700u
.meas tran i_pre3 avg i(vdd) from=7020u to=7200u
.meas tran i_end3 avg i(vdd) from=9120u to=9300u
.meas tran i_end4 avg i(vdd) from=11220u to=11400u
.meas tran i_end5 avg i(vdd) from=13320u to=13500u
.meas tran q_end1 find v(q) at=3600u
.meas tran q_end3 find v(q) at=9300u
.end
