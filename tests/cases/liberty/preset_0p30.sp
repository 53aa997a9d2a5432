* Independent bench: SET_B->Q preset of dfrs_1 at 0.3 V tt 25 C. The table point comes in params.spice:
* sb_ramp (the SET_B slew's 0-100% ramp) and load (on Q). RESET_B clears Q until 1u (SET_B high).
* Preset once with CLK low (SET_B falls at 3u); SET_B rising (6u) must not move Q; CLK rises
* at 9u with D = 0 (Q falls again); preset once more with CLK high (SET_B falls at 12u).
* Times: us.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.3
VD d 0 0
VRB rb 0 PWL(0 0 1u 0 {1u+10n} 0.3)
VCLK clk 0 PWL(0 0 {9u-10n/2} 0 {9u+10n/2} 0.3)
VSB sb 0 PWL(0 0.3 {3u-sb_ramp/2} 0.3 {3u+sb_ramp/2} 0 {6u-10n/2} 0 {6u+10n/2} 0.3 {12u-sb_ramp/2} 0.3 {12u+sb_ramp/2} 0)
* Q CLK D RESET_B SET_B VDD VSS
X1 q clk d rb sb vdd 0 dut
CL q 0 {load}
.tran 2n 15u 0 10n
.meas tran preset_clk_low trig v(sb) val=0.15 fall=1 targ v(q) val=0.15 rise=1
.meas tran preset_clk_high trig v(sb) val=0.15 fall=2 targ v(q) val=0.15 rise=2
.meas tran tr_clk_low trig v(q) val=0.06 rise=1 targ v(q) val=0.24 rise=1
.meas tran tr_clk_high trig v(q) val=0.06 rise=2 targ v(q) val=0.24 rise=2
.meas tran q_cleared find v(q) at=2.9u
.meas tran q_before_sb_rise find v(q) at=5.9u
.meas tran q_after_sb_rise find v(q) at=8.9u
.meas tran q_captured_0 find v(q) at=11.9u
.end
