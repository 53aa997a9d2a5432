* The ss 1.08 V 125 C twin of set_mpw_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: min_pulse_width of SET_B on dfrs_1 at 1.2 V tt 25 C, 1 fF on every Q. params.spice gives
* the full ramp `ramp` (0-100%) of the slew under test and the width of the pass (w_sb_p) and fail (w_sb_f)
* instances. A SET_B low pulse of width w: its ramps cross 50% at 8n and 8n + w; one narrower
* than its ramp is a triangle that stops short of the rail. RESET_B clears Q until 400p; D = 0.
*   XS1p/f  CLK high from 2n (captures D = 0): Q must end high
*   XS0p/f  CLK low: Q must end high
* "pre" is Q at 7.8n, before the pulses; "end" is Q at 20n.
* Times: the 0.3 V stimulus with a time unit of 2 ns (1.2 V slews reach 2.5 ns).
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
* The pulse's corners: a ramp's bottom (or a triangle's tip) is reached at t1 and left at t2.
.func hk(w,r) {min(1, 0.5+w/(2*r))}
.func t1(w,r) {8n+min(r/2, w/2)}
.func t2(w,r) {8n+max(w-r/2, w/2)+1e-6*r}
VDD vdd 0 1.08
VD d 0 0
VRB rb 0 PWL(0 0 400p 0 {400p+20p} 1.08)
VCH ch 0 PWL(0 0 {2n-20p/2} 0 {2n+20p/2} 1.08)
VCL cl 0 0
VSP sp 0 PWL(0 1.08 {8n-ramp/2} 1.08 {t1(w_sb_p,ramp)} {1.08*(1-hk(w_sb_p,ramp))} {t2(w_sb_p,ramp)} {1.08*(1-hk(w_sb_p,ramp))} {8n+w_sb_p+ramp/2} 1.08)
VSF sf 0 PWL(0 1.08 {8n-ramp/2} 1.08 {t1(w_sb_f,ramp)} {1.08*(1-hk(w_sb_f,ramp))} {t2(w_sb_f,ramp)} {1.08*(1-hk(w_sb_f,ramp))} {8n+w_sb_f+ramp/2} 1.08)
* Q CLK D RESET_B SET_B VDD VSS
XS1P qs1p ch d rb sp vdd 0 dut
XS1F qs1f ch d rb sf vdd 0 dut
XS0P qs0p cl d rb sp vdd 0 dut
XS0F qs0f cl d rb sf vdd 0 dut
CS1P qs1p 0 1f
CS1F qs1f 0 1f
CS0P qs0p 0 1f
CS0F qs0f 0 1f
.tran 2p 20n 0 10p
.meas tran pre_s1p find v(qs1p) at=7.8n
.meas tran pre_s1f find v(qs1f) at=7.8n
.meas tran pre_s0p find v(qs0p) at=7.8n
.meas tran pre_s0f find v(qs0f) at=7.8n
.meas tran end_s1p find v(qs1p) at=20n
.meas tran end_s1f find v(qs1f) at=20n
.meas tran end_s0p find v(qs0p) at=20n
.meas tran end_s0f find v(qs0f) at=20n
.end
