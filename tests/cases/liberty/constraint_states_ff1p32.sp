* Independent bench, step 1 of 2 of setup and hold on D at 1.32 V ff -40 C from settled states
* (step 2: setup_rise_settled_ff1p32.sp, setup_fall_settled_ff1p32.sp, hold_rise_settled_ff1p32.sp,
* hold_fall_settled_ff1p32.sp): the ff twin of constraint_states_1p20.sp, which says why (the
* nominal dfr_1's folded cell has inner nodes that float, measured at 1.2 V tt).
* This deck brings one flop into each state and writes every node's voltage at the end
* (states.raw, ASCII); the test writes a .nodeset of each net inside a flop, renamed to the
* step-2 instance that starts in its state, for step 2's DC start (ngspice then solves the
* settled state).
*  XS0  Q = 0, D = 0, CLK low (RESET_B up at 0.5 ns)
*  XS1  Q = 1 (captured at 1.5 ns), D = 1, CLK low from 3 ns
*  XS2  Q = 1 (captured at 1.5 ns), CLK low from 3 ns, D low from 3.5 ns
*  XS3  Q = 0, D = 1, CLK low
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
VDD vdd 0 1.32
VRB rb 0 PWL(0 0 0.5n 0 0.52n 1.32)
VC0 c0 0 0
VCP cp 0 PWL(0 0 1.49n 0 1.51n 1.32 2.99n 1.32 3.01n 0)
VD0 d0 0 0
VD1 d1 0 1.32
VDL dl 0 PWL(0 1.32 3.49n 1.32 3.51n 0)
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
