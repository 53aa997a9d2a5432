* Speedup bench (tests/report.rs, committed_speedup_matches_an_independent_bench): the cell sized
* by the reference profile (dut_a, supply VDDA) and by the method's profile (dut_b, VDDB), each
* extracted, driven alike at tt 25 C with 5 fF on Q. params.spice sets vdd, the clock period per
* and the 0-100% ramp r of every edge (the clock's: the report's clock slew).
* RESET_B is released at 0.5 per; D rises at 1.0 per and falls at 2.0 per; CLK rises at 1.5 per
* (Q rises) and at 2.5 per (Q falls), falls at 2.0 per and 3.0 per. Delays 50% to 50%.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include params.spice
.include dut_a.spice
.include dut_b.spice
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VRB rb 0 PWL(0 0 {0.5*per-r/2} 0 {0.5*per+r/2} {vdd})
VD d 0 PWL(0 0 {1.0*per-r/2} 0 {1.0*per+r/2} {vdd} {2.0*per-r/2} {vdd} {2.0*per+r/2} 0)
VCLK clk 0 PWL(0 0 {1.5*per-r/2} 0 {1.5*per+r/2} {vdd} {2.0*per-r/2} {vdd} {2.0*per+r/2} 0 {2.5*per-r/2} 0 {2.5*per+r/2} {vdd} {3.0*per-r/2} {vdd} {3.0*per+r/2} 0)
XA qa clk d rb vdda 0 dut_a
XB qb clk d rb vddb 0 dut_b
CA qa 0 5f
CB qb 0 5f
.tran {per/4000} {3.5*per}
.meas tran cq_rise_a trig v(clk) val={vdd/2} rise=1 targ v(qa) val={vdd/2} rise=1
.meas tran cq_fall_a trig v(clk) val={vdd/2} rise=2 targ v(qa) val={vdd/2} fall=1
.meas tran cq_rise_b trig v(clk) val={vdd/2} rise=1 targ v(qb) val={vdd/2} rise=1
.meas tran cq_fall_b trig v(clk) val={vdd/2} rise=2 targ v(qb) val={vdd/2} fall=1
.meas tran q_end_a find v(qa) at={3.4*per}
.meas tran q_end_b find v(qb) at={3.4*per}
.end
