* The ss 1.08 V 125 C twin of preset_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: SET_B->Q preset of dfrs_1 at 1.2 V tt 25 C. The table point comes in params.spice:
* sb_ramp (the SET_B slew's 0-100% ramp) and load (on Q). RESET_B clears Q until 2n (SET_B high).
* Preset once with CLK low (SET_B falls at 6n); SET_B rising (12n) must not move Q; CLK rises
* at 18n with D = 0 (Q falls again); preset once more with CLK high (SET_B falls at 24n).
* Times: the 0.3 V stimulus with a time unit of 2 ns (1.2 V slews reach 2.5 ns).
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 1.08
VD d 0 0
VRB rb 0 PWL(0 0 2n 0 {2n+20p} 1.08)
VCLK clk 0 PWL(0 0 {18n-20p/2} 0 {18n+20p/2} 1.08)
VSB sb 0 PWL(0 1.08 {6n-sb_ramp/2} 1.08 {6n+sb_ramp/2} 0 {12n-20p/2} 0 {12n+20p/2} 1.08 {24n-sb_ramp/2} 1.08 {24n+sb_ramp/2} 0)
* Q CLK D RESET_B SET_B VDD VSS
X1 q clk d rb sb vdd 0 dut
CL q 0 {load}
.tran 2p 30n 0 5p
.meas tran preset_clk_low trig v(sb) val=0.54 fall=1 targ v(q) val=0.54 rise=1
.meas tran preset_clk_high trig v(sb) val=0.54 fall=2 targ v(q) val=0.54 rise=2
.meas tran tr_clk_low trig v(q) val=0.216 rise=1 targ v(q) val=0.864 rise=1
.meas tran tr_clk_high trig v(q) val=0.216 rise=2 targ v(q) val=0.864 rise=2
.meas tran q_cleared find v(q) at=5.8n
.meas tran q_before_sb_rise find v(q) at=11.8n
.meas tran q_after_sb_rise find v(q) at=17.8n
.meas tran q_captured_0 find v(q) at=23.8n
.end
