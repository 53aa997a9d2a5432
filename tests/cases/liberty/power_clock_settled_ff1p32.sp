* Independent bench, step 2 of 2 of the clock pin's internal energy at 1.32 V ff -40 C: each edge
* from a settled state (the DC operating point), as the Liberty defines it. For the nominal dfr_1: an inner node
* of its folded cell floats while CLK is low (measured at 1.2 V tt, power_clock_settled_1p20.sp:
* 0.63 V 3.5 ns and 300 ns after CLK falls, 1.16 V at the operating point), so that a CLK rise
* after a transient history draws less than from the settled state; this is its ff twin.
* Three flops, each on a supply of its own, 1 fF on Q (the first delay load, where the Liberty
* gives the clock pin's energy); the CLK slew's 0-100% ramp comes in params.spice (clk_ramp):
* A: CLK rises at 1 ns (50%), D = 0, Q = 0 stays | B: CLK falls at 1 ns, D = 0, Q = 0 stays |
* C: CLK falls at 1 ns, D = 1, Q = 1 stays. RESET_B high. Each flop starts from the settled DC
* state that step 1 (power_clock_states_ff1p32.sp) brought it into (states.spice: the test's
* .nodeset of each net inside the flops; the inputs hold their levels from t = 0).
* Internal energy of an edge = 1.32 V x supply charge over 0.5-4 ns - leakage (mean of the
* currents before the edge and at the window's end, times 3.5 ns). At most 5 ps a step.
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.include states.spice
VDDA vdda 0 1.32
VDDB vddb 0 1.32
VDDC vddc 0 1.32
VRB rb 0 1.32
VD0 d0 0 0
VD1 d1 0 1.32
VCLKR clkr 0 PWL(0 0 {1n-clk_ramp/2} 0 {1n+clk_ramp/2} 1.32)
VCLKF clkf 0 PWL(0 1.32 {1n-clk_ramp/2} 1.32 {1n+clk_ramp/2} 0)
XA qa clkr d0 rb vdda 0 dut
XB qb clkf d0 rb vddb 0 dut
XC qc clkf d1 rb vddc 0 dut
CLA qa 0 1f
CLB qb 0 1f
CLC qc 0 1f
.tran 2p 4n 0 5p
.meas tran qs_a integ i(vdda) from=0.5n to=4n
.meas tran qs_b integ i(vddb) from=0.5n to=4n
.meas tran qs_c integ i(vddc) from=0.5n to=4n
.meas tran i_pre_a avg i(vdda) from=0.1n to=0.4n
.meas tran i_pre_b avg i(vddb) from=0.1n to=0.4n
.meas tran i_pre_c avg i(vddc) from=0.1n to=0.4n
.meas tran i_end_a avg i(vdda) from=3.7n to=4n
.meas tran i_end_b avg i(vddb) from=3.7n to=4n
.meas tran i_end_c avg i(vddc) from=3.7n to=4n
.meas tran q_start_a find v(qa) at=0.1n
.meas tran q_start_b find v(qb) at=0.1n
.meas tran q_start_c find v(qc) at=0.1n
.meas tran q_end_a find v(qa) at=4n
.meas tran q_end_b find v(qb) at=4n
.meas tran q_end_c find v(qc) at=4n
.end
