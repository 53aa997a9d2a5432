* Independent bench: min_pulse_width of SET_B on dfrs_1 at 0.27 V ss -40 C, 1 fF on every Q. params.spice gives
* the full ramp `ramp` (0-100%) of the slew under test and the width of the pass (w_sb_p) and fail (w_sb_f)
* instances. A SET_B low pulse of width w: its ramps cross 50% at 7200u and 7200u + w; one narrower
* than its ramp is a triangle that stops short of the rail. RESET_B clears Q until 120u; D = 0.
*   XS1p/f  CLK high from 600u (captures D = 0): Q must end high
*   XS0p/f  CLK low: Q must end high
* "pre" is Q at 7140u, before the pulses; "end" is Q at 10800u. The pulses come 12 units after the last precondition edge: at -40 C a state settles over milliseconds.
* Times: the 0.3 V stimulus on a 600x longer time scale (ss delays are 500-640x those at tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
* The pulse's corners: a ramp's bottom (or a triangle's tip) is reached at t1 and left at t2.
.func hk(w,r) {min(1, 0.5+w/(2*r))}
.func t1(w,r) {7200u+min(r/2, w/2)}
.func t2(w,r) {7200u+max(w-r/2, w/2)+1e-6*r}
VDD vdd 0 0.27
VD d 0 0
VRB rb 0 PWL(0 0 120u 0 {120u+10u} 0.27)
VCH ch 0 PWL(0 0 {600u-10u/2} 0 {600u+10u/2} 0.27)
VCL cl 0 0
VSP sp 0 PWL(0 0.27 {7200u-ramp/2} 0.27 {t1(w_sb_p,ramp)} {0.27*(1-hk(w_sb_p,ramp))} {t2(w_sb_p,ramp)} {0.27*(1-hk(w_sb_p,ramp))} {7200u+w_sb_p+ramp/2} 0.27)
VSF sf 0 PWL(0 0.27 {7200u-ramp/2} 0.27 {t1(w_sb_f,ramp)} {0.27*(1-hk(w_sb_f,ramp))} {t2(w_sb_f,ramp)} {0.27*(1-hk(w_sb_f,ramp))} {7200u+w_sb_f+ramp/2} 0.27)
* Q CLK D RESET_B SET_B VDD VSS
XS1P qs1p ch d rb sp vdd 0 dut
XS1F qs1f ch d rb sf vdd 0 dut
XS0P qs0p cl d rb sp vdd 0 dut
XS0F qs0f cl d rb sf vdd 0 dut
CS1P qs1p 0 1f
CS1F qs1f 0 1f
CS0P qs0p 0 1f
CS0F qs0f 0 1f
.tran 1.2u 10800u 0 6u
.meas tran pre_s1p find v(qs1p) at=7140u
.meas tran pre_s1f find v(qs1f) at=7140u
.meas tran pre_s0p find v(qs0p) at=7140u
.meas tran pre_s0f find v(qs0f) at=7140u
.meas tran end_s1p find v(qs1p) at=10800u
.meas tran end_s1f find v(qs1f) at=10800u
.meas tran end_s0p find v(qs0p) at=10800u
.meas tran end_s0f find v(qs0f) at=10800u
.end
