* Independent clk-to-Q bench for the Monte Carlo figures (hand-written, not the tool's bench).
* 0.3 V, 25 C, mos_tt_mismatch; clock period 10 us with 50 ns edges; 5 fF on Q.
* Reset released at 2.5 us; D rises at 7.5 us (CLK high) and is captured at the rise at 15 us;
* D falls at 17.5 us and the rise at 25 us captures the 0.
* The test writes beside this deck:
*   dut.inc   the extracted netlist and a subckt "dut d clk rb q vdd vss" around it
*   seed.inc  .option seed=N (the seed of one Monte Carlo run)
.lib cornerMOSlv.lib mos_tt_mismatch
.include dut.inc
.include seed.inc
.temp 25
.option reltol=1e-4

Vvdd vdd 0 0.3
Vvss vss 0 0
Vclk clk 0 PULSE(0 0.3 5u 50n 50n 4.95u 10u)
Vrb rb 0 PWL(0 0 2.5u 0 2.55u 0.3)
Vd d 0 PWL(0 0 7.5u 0 7.55u 0.3 17.5u 0.3 17.55u 0)
Xdut d clk rb q vdd vss dut
Cq q 0 5f

.tran 50n 30u 0 100n
* 2nd rising clock edge (15 us) to Q rising; 3rd (25 us) to Q falling; both at VDD/2.
.meas tran hand_rise trig v(clk) val=0.15 rise=2 targ v(q) val=0.15 rise=1
.meas tran hand_fall trig v(clk) val=0.15 rise=3 targ v(q) val=0.15 fall=1
* Q before and after: 0 after reset, 1 after the 15 us edge, 0 after the 25 us edge.
.meas tran hand_q0 find v(q) at=12u
.meas tran hand_q1 find v(q) at=22u
.meas tran hand_q2 find v(q) at=29u
.end
