* Independent bench: skaff_dfr_1 (the ngspice subcircuit written from the sizing model, saved
* beside this deck as skaff_dfr_1.sp by tests/sizing.rs) captures D on the rising CLK edge and
* clears on RESET_B low, tt, 0.3 V, 25 C, 5 fF load. Hand-written, fixed numbers.
* CLK rises at 5, 15, 25 ... us (period 10 us); D: 0, 1 from 12 us, 0 from 32 us, 1 from 52 us;
* RESET_B: low until 2 us and from 66 us. Q is read 4 us after each edge, and while CLK is low
* 2 us after D changed (14, 34, 54 us: Q must still hold the last edge's D).
.lib cornerMOSlv.lib mos_tt
.temp 25
.include skaff_dfr_1.sp

Vdd VDD 0 0.3
Vss VSS 0 0
Vclk CLK 0 PULSE(0 0.3 5u 50n 50n 4.95u 10u)
Vd D 0 PWL(0 0 12u 0 12.05u 0.3 32u 0.3 32.05u 0 52u 0 52.05u 0.3)
Vr RESET_B 0 PWL(0 0 2u 0 2.05u 0.3 66u 0.3 66.05u 0)
X1 Q CLK D RESET_B VDD VSS skaff_dfr_1
Cload Q 0 5f

.tran 20n 72u
* expected: 0 (reset), 0, 0 (hold), 1, 1, 1 (hold), 0, 0, 0 (hold), 1, 0 (reset)
.meas tran q_reset find v(q) at=1.9u
.meas tran q_e5 find v(q) at=9u
.meas tran q_h14 find v(q) at=14u
.meas tran q_e15 find v(q) at=19u
.meas tran q_e25 find v(q) at=29u
.meas tran q_h34 find v(q) at=34u
.meas tran q_e35 find v(q) at=39u
.meas tran q_e45 find v(q) at=49u
.meas tran q_h54 find v(q) at=54u
.meas tran q_e55 find v(q) at=59u
.meas tran q_cleared find v(q) at=69u
.end
