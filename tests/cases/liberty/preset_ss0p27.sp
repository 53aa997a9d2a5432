* Independent bench: SET_B->Q preset of dfrs_1 at 0.27 V ss -40 C. The table point comes in params.spice:
* sb_ramp (the SET_B slew's 0-100% ramp) and load (on Q). RESET_B clears Q until 600u (SET_B high).
* Preset once with CLK low (SET_B falls at 1800u); SET_B rising (3600u) must not move Q; CLK rises
* at 5400u with D = 0 (Q falls again); preset once more with CLK high (SET_B falls at 7200u).
* Times: the 0.3 V stimulus on a 600x longer time scale (ss delays are 500-640x those at tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.27
VD d 0 0
VRB rb 0 PWL(0 0 600u 0 {600u+10u} 0.27)
VCLK clk 0 PWL(0 0 {5400u-10u/2} 0 {5400u+10u/2} 0.27)
VSB sb 0 PWL(0 0.27 {1800u-sb_ramp/2} 0.27 {1800u+sb_ramp/2} 0 {3600u-10u/2} 0 {3600u+10u/2} 0.27 {7200u-sb_ramp/2} 0.27 {7200u+sb_ramp/2} 0)
* Q CLK D RESET_B SET_B VDD VSS
X1 q clk d rb sb vdd 0 dut
CL q 0 {load}
.tran 1.2u 9000u 0 6u
.meas tran preset_clk_low trig v(sb) val=0.135 fall=1 targ v(q) val=0.135 rise=1
.meas tran preset_clk_high trig v(sb) val=0.135 fall=2 targ v(q) val=0.135 rise=2
.meas tran tr_clk_low trig v(q) val=0.054 rise=1 targ v(q) val=0.216 rise=1
.meas tran tr_clk_high trig v(q) val=0.054 rise=2 targ v(q) val=0.216 rise=2
.meas tran q_cleared find v(q) at=1740u
.meas tran q_before_sb_rise find v(q) at=3540u
.meas tran q_after_sb_rise find v(q) at=5340u
.meas tran q_captured_0 find v(q) at=7140u
.end
