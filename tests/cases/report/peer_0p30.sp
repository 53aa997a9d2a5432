* Peer bench: skaff_dfr_1 (X1 of dut.spice, supply VDDA) beside the kit's sg13g2_dfrbp_1 (X2 of peer.spice, VDDB) on
* the same stimulus at 0.3 V tt 25 C: clock period 10u, CLK slew 100 ns (mid of the delay axis), 5 fF on Q.
* Edge 1 (5u): Q rises; edge 2 (15u): Q falls; edges 3-4: D = 0, Q stays (energy per clock, activity 0);
* edges 5-6 with D = 1 then 0: Q toggles each cycle (energy per clock, activity 1).
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include peer.spice
VDDA vdda 0 0.3
VDDB vddb 0 0.3
VRB rb 0 PWL(0 0 0.995u 0 1.005u 0.3)
VD d 0 PWL(0 0.3 10.995u 0.3 11.005u 0 40.995u 0 41.005u 0.3 50.995u 0.3 51.005u 0)
VCLK clk 0 PWL(0 0 4.916667u 0 5.083333u 0.3 9.916667u 0.3 10.08333u 0 14.91667u 0 15.08333u 0.3 19.91667u 0.3 20.08333u 0 24.91667u 0 25.08333u 0.3 29.91667u 0.3 30.08333u 0 34.91667u 0 35.08333u 0.3 39.91667u 0.3 40.08333u 0 44.91667u 0 45.08333u 0.3 49.91667u 0.3 50.08333u 0 54.91667u 0 55.08333u 0.3 59.91667u 0.3 60.08333u 0)
X1 qa clk d rb vdda 0 dut
X2 qb qnb clk d rb vddb 0 peer
CA qa 0 5f
CB qb 0 5f
.tran 5n 60u
.meas tran cq_rise_a trig v(clk) val=0.15 rise=1 targ v(qa) val=0.15 rise=1
.meas tran cq_fall_a trig v(clk) val=0.15 rise=2 targ v(qa) val=0.15 fall=1
.meas tran q_idle_a integ i(vdda) from=20u to=40u
.meas tran q_toggle_a integ i(vdda) from=40u to=60u
.meas tran q_end_a find v(qa) at=59u
.meas tran cq_rise_b trig v(clk) val=0.15 rise=1 targ v(qb) val=0.15 rise=1
.meas tran cq_fall_b trig v(clk) val=0.15 rise=2 targ v(qb) val=0.15 fall=1
.meas tran q_idle_b integ i(vddb) from=20u to=40u
.meas tran q_toggle_b integ i(vddb) from=40u to=60u
.meas tran q_end_b find v(qb) at=59u
.end
