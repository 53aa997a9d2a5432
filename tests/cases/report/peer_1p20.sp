* Peer bench: skaff_dfr_1 (X1 of dut.spice, supply VDDA) beside the kit's sg13g2_dfrbp_1 (X2 of peer.spice, VDDB) on
* the same stimulus at 1.2 V tt 25 C: clock period 20n, CLK slew 0.3294 ns (mid of the delay axis), 5 fF on Q.
* Edge 1 (10n): Q rises; edge 2 (30n): Q falls; edges 3-4: D = 0, Q stays (energy per clock, activity 0);
* edges 5-6 with D = 1 then 0: Q toggles each cycle (energy per clock, activity 1).
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include peer.spice
VDDA vdda 0 1.2
VDDB vddb 0 1.2
VRB rb 0 PWL(0 0 1.99n 0 2.01n 1.2)
VD d 0 PWL(0 1.2 21.99n 1.2 22.01n 0 81.99n 0 82.01n 1.2 101.99n 1.2 102.01n 0)
VCLK clk 0 PWL(0 0 9.7255n 0 10.2745n 1.2 19.7255n 1.2 20.2745n 0 29.7255n 0 30.2745n 1.2 39.7255n 1.2 40.2745n 0 49.7255n 0 50.2745n 1.2 59.7255n 1.2 60.2745n 0 69.7255n 0 70.2745n 1.2 79.7255n 1.2 80.2745n 0 89.7255n 0 90.2745n 1.2 99.7255n 1.2 100.2745n 0 109.7255n 0 110.2745n 1.2 119.7255n 1.2 120.2745n 0)
X1 qa clk d rb vdda 0 dut
X2 qb qnb clk d rb vddb 0 peer
CA qa 0 5f
CB qb 0 5f
.tran 5p 120n
.meas tran cq_rise_a trig v(clk) val=0.6 rise=1 targ v(qa) val=0.6 rise=1
.meas tran cq_fall_a trig v(clk) val=0.6 rise=2 targ v(qa) val=0.6 fall=1
.meas tran q_idle_a integ i(vdda) from=40n to=80n
.meas tran q_toggle_a integ i(vdda) from=80n to=120n
.meas tran q_end_a find v(qa) at=118n
.meas tran cq_rise_b trig v(clk) val=0.6 rise=1 targ v(qb) val=0.6 rise=1
.meas tran cq_fall_b trig v(clk) val=0.6 rise=2 targ v(qb) val=0.6 fall=1
.meas tran q_idle_b integ i(vddb) from=40n to=80n
.meas tran q_toggle_b integ i(vddb) from=80n to=120n
.meas tran q_end_b find v(qb) at=118n
.end
