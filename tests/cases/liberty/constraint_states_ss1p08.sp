* The ss 1.08 V 125 C twin of constraint_states_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench, step 1 of 2 of setup and hold on D at 1.2 V tt 25 C from settled states
* (step 2: setup_rise_settled_1p20.sp, setup_fall_settled_1p20.sp, hold_rise_settled_1p20.sp,
* hold_fall_settled_1p20.sp). For the nominal dfr_1, whose folded cell has inner nodes that float:
* 7.4 ns after RESET_B rises one sits at -0.13 V (0.05 V at the operating point), after a CLK fall
* another at 0.63 V (1.16 V), so that a checked edge after the stimulus of the _1p20 decks does not
* start from the settled state the Liberty's searches start from (hold_fall_1p20.sp at (0,3):
* the bench's own figure -31 ps, from the settled state -61 ps; the Liberty's -60 ps).
* This deck brings one flop into each state and writes every node's voltage at the end
* (states.raw, ASCII); the test writes a .nodeset of each net inside a flop, renamed to the
* step-2 instance that starts in its state, for step 2's DC start (ngspice then solves the
* settled state).
*  XS0  Q = 0, D = 0, CLK low (RESET_B up at 0.5 ns)
*  XS1  Q = 1 (captured at 1.5 ns), D = 1, CLK low from 3 ns
*  XS2  Q = 1 (captured at 1.5 ns), CLK low from 3 ns, D low from 3.5 ns
*  XS3  Q = 0, D = 1, CLK low
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
VDD vdd 0 1.08
VRB rb 0 PWL(0 0 0.5n 0 0.52n 1.08)
VC0 c0 0 0
VCP cp 0 PWL(0 0 1.49n 0 1.51n 1.08 2.99n 1.08 3.01n 0)
VD0 d0 0 0
VD1 d1 0 1.08
VDL dl 0 PWL(0 1.08 3.49n 1.08 3.51n 0)
* Q CLK D RESET_B VDD VSS
XS0 qs0 c0 d0 rb vdd 0 dut
XS1 qs1 cp d1 rb vdd 0 dut
XS2 qs2 cp dl rb vdd 0 dut
XS3 qs3 c0 d1 rb vdd 0 dut
CS0 qs0 0 1f
CS1 qs1 0 1f
CS2 qs2 0 1f
CS3 qs3 0 1f
* To 6 ns; only the last points are kept.
.tran 5p 6n 5.9n 5p
.control
run
set filetype=ascii
write states.raw
.endc
.end
