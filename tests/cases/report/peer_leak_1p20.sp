* Peer leakage bench at 1.2 V tt 25 C: skaff_dfr_1 (dut.spice) and the kit's sg13g2_dfrbp_1
* (peer.spice), each held in two states with its own supply: Q = 0 (RESET_B released, D = 0,
* CLK low) and Q = 1 (D = 1 captured by one CLK edge, CLK low again). The supply current settles
* slowly after an edge, so the states are held for 10u and measured over the last tenth.
.lib cornerMOSlv.lib mos_tt
.temp 25
.include dut.spice
.include peer.spice
VDDA0 vdda0 0 1.2
VDDA1 vdda1 0 1.2
VDDB0 vddb0 0 1.2
VDDB1 vddb1 0 1.2
VZERO zero 0 0
VONE one 0 1.2
VRB rb 0 PWL(0 0 1n 0 1.01n 1.2)
VCLK clk 0 PWL(0 0 2n 0 2.01n 1.2 3n 1.2 3.01n 0)
XA0 qa0 zero zero rb vdda0 0 dut
XA1 qa1 clk one rb vdda1 0 dut
XB0 qb0 qnb0 zero zero rb vddb0 0 peer
XB1 qb1 qnb1 clk one rb vddb1 0 peer
.tran 10n 10u
.meas tran i_q0_a avg i(vdda0) from=9u to=10u
.meas tran i_q1_a avg i(vdda1) from=9u to=10u
.meas tran i_q0_b avg i(vddb0) from=9u to=10u
.meas tran i_q1_b avg i(vddb1) from=9u to=10u
.meas tran q_end0_a find v(qa0) at=10u
.meas tran q_end1_a find v(qa1) at=10u
.meas tran q_end0_b find v(qb0) at=10u
.meas tran q_end1_b find v(qb1) at=10u
.end
