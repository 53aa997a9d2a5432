* The ss 1.08 V 125 C twin of power_clock_states_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench, step 1 of 2 of the clock pin's internal energy at 1.2 V tt 25 C (step 2:
* power_clock_settled_1p20.sp, which starts every flop from its settled DC state). This deck
* brings the three flops of step 2 into their states and writes every node's voltage at the end
* (states.raw, ASCII), from which the test writes a .nodeset of each net inside the flops for
* step 2's DC start (ngspice then solves the settled state, as the Liberty's energies start).
*  XA  D = 0, Q = 0 (RESET_B up at 0.5 ns), CLK low
*  XB  D = 0, CLK rises at 2 ns: Q = 0 stays, CLK high
*  XC  D = 1, CLK rises at 2 ns: Q = 1, CLK high
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
VDD vdd 0 1.08
VRB rb 0 PWL(0 0 0.5n 0 0.52n 1.08)
VD0 d0 0 0
VD1 d1 0 1.08
VC0 c0 0 0
VCH ch 0 PWL(0 0 1.99n 0 2.01n 1.08)
* Q CLK D RESET_B VDD VSS
XA qa c0 d0 rb vdd 0 dut
XB qb ch d0 rb vdd 0 dut
XC qc ch d1 rb vdd 0 dut
CLA qa 0 1f
CLB qb 0 1f
CLC qc 0 1f
* To 6 ns; only the last points are kept.
.tran 5p 6n 5.9n 5p
.control
run
set filetype=ascii
write states.raw
.endc
.end
