* Independent bench: internal energy at 0.3 V tt 25 C, CLK slew 100 ns (ramp 166.667 ns), load 8 fF.
* Windows of 3.5 us: W1 CLK rises at 3 us, Q rises | W2 CLK falls at 6.5 us (Q = 1) | D falls at
* 9.6 us, 2.4 us left to settle | W3 CLK rises at 12.5 us, Q falls | W4 CLK falls at 16 us (Q = 0)
* | W5 CLK rises at 19.5 us, Q stays 0.
* Internal energy of a window = 0.3 V x supply charge - leakage (mean of the quiet currents
* before and after, times 3.5 us) - C V^2 when Q rises (the energy the load takes from VDD).
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
VDD vdd 0 0.3
VRB rb 0 PWL(0 0 0.5u 0 0.51u 0.3)
VD d 0 PWL(0 0.3 9.595u 0.3 9.605u 0)
VCLK clk 0 PWL(0 0 2.916667u 0 3.083333u 0.3 6.416667u 0.3 6.583333u 0 12.416667u 0 12.583333u 0.3 15.916667u 0.3 16.083333u 0 19.416667u 0 19.583333u 0.3)
X1 q clk d rb vdd 0 dut
CL q 0 8f
.tran 2n 22.5u
.meas tran qs1 integ i(vdd) from=2.5u to=6u
.meas tran qs2 integ i(vdd) from=6u to=9.5u
.meas tran qs3 integ i(vdd) from=12u to=15.5u
.meas tran qs4 integ i(vdd) from=15.5u to=19u
.meas tran qs5 integ i(vdd) from=19u to=22.5u
.meas tran i_pre1 avg i(vdd) from=2.2u to=2.5u
.meas tran i_end1 avg i(vdd) from=5.7u to=6u
.meas tran i_end2 avg i(vdd) from=9.2u to=9.5u
.meas tran i_pre3 avg i(vdd) from=11.7u to=12u
.meas tran i_end3 avg i(vdd) from=15.2u to=15.5u
.meas tran i_end4 avg i(vdd) from=18.7u to=19u
.meas tran i_end5 avg i(vdd) from=22.2u to=22.5u
.end
