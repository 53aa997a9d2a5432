* The ss 1.08 V 125 C twin of mpw_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: min_pulse_width at 1.2 V tt 25 C, 1 fF on every Q. params.spice gives the full
* ramp `ramp` (0-100%) of the slew under test and the width of each pass (_p) and fail (_f) instance.
* A pulse of width w: its ramps cross 50% at 4n and 4n + w; one narrower than its ramp is a triangle
* that stops short of the rail. Preconditions use fast edges (20p), 1n apart, D settled 1.5n before
* the pulse.
*  XRR, XRF  references: CLK rises at 4n with D = 1 and Q = 0 (clk-to-Q rise), and with D = 0 and
*            Q = 1 (captured at 1n, CLK low at 2n, D low at 2.5n): clk-to-Q fall
*  XH1p/f    CLK high pulse, D = 1, Q = 0 before: Q must rise within 1.1x the reference rise
*  XH0p/f    CLK high pulse, D = 0, Q = 1 before (as XRF): Q must fall within 1.1x the reference fall
*  XL1p/f    CLK low pulse, CLK high from 1n (Q = 0), D raised at 2.5n: Q rises within 1.1x the
*            reference from the pulse's rising edge (4n + w)
*  XL0p/f    the same with D = 1 at 1n (Q = 1) and D lowered at 2.5n: Q must fall
*  XB1p/f    RESET_B low pulse, Q = 1 (captured at 1n), CLK high: Q must end low
*  XB0p/f    the same with CLK low from 2n
* "end" is Q at 10n; "pre" is Q at 3.9n, before the pulses.
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
.param v=1.08 fast=20p
* The pulse's corners: a ramp's top (or a triangle's peak) is reached at t1 and left at t2.
.func hk(w,r) {min(1, 0.5+w/(2*r))}
.func t1(w,r) {4n+min(r/2, w/2)}
.func t2(w,r) {4n+max(w-r/2, w/2)+1e-6*r}
VDD vdd 0 {v}
VRB rb 0 PWL(0 0 0.2n 0 {0.2n+fast} {v})
VD1 d1 0 {v}
VD0 d0 0 PWL(0 {v} {2.5n-fast/2} {v} {2.5n+fast/2} 0)
VDU du 0 PWL(0 0 {2.5n-fast/2} 0 {2.5n+fast/2} {v})
* CLK high from 1n (Q captures D); CLK high from 1n and low again from 2n.
VCH ch 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {v})
VCL cl 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {v} {2n-fast/2} {v} {2n+fast/2} 0)
VCRR crr 0 PWL(0 0 {4n-ramp/2} 0 {4n+ramp/2} {v})
VCRF crf 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {v} {2n-fast/2} {v} {2n+fast/2} 0 {4n-ramp/2} 0 {4n+ramp/2} {v})
VH1P ch1p 0 PWL(0 0 {4n-ramp/2} 0 {t1(w_h1_p,ramp)} {v*hk(w_h1_p,ramp)} {t2(w_h1_p,ramp)} {v*hk(w_h1_p,ramp)} {4n+w_h1_p+ramp/2} 0)
VH1F ch1f 0 PWL(0 0 {4n-ramp/2} 0 {t1(w_h1_f,ramp)} {v*hk(w_h1_f,ramp)} {t2(w_h1_f,ramp)} {v*hk(w_h1_f,ramp)} {4n+w_h1_f+ramp/2} 0)
VH0P ch0p 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {v} {2n-fast/2} {v} {2n+fast/2} 0 {4n-ramp/2} 0 {t1(w_h0_p,ramp)} {v*hk(w_h0_p,ramp)} {t2(w_h0_p,ramp)} {v*hk(w_h0_p,ramp)} {4n+w_h0_p+ramp/2} 0)
VH0F ch0f 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {v} {2n-fast/2} {v} {2n+fast/2} 0 {4n-ramp/2} 0 {t1(w_h0_f,ramp)} {v*hk(w_h0_f,ramp)} {t2(w_h0_f,ramp)} {v*hk(w_h0_f,ramp)} {4n+w_h0_f+ramp/2} 0)
VL1P cl1p 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {v} {4n-ramp/2} {v} {t1(w_l1_p,ramp)} {v*(1-hk(w_l1_p,ramp))} {t2(w_l1_p,ramp)} {v*(1-hk(w_l1_p,ramp))} {4n+w_l1_p+ramp/2} {v})
VL1F cl1f 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {v} {4n-ramp/2} {v} {t1(w_l1_f,ramp)} {v*(1-hk(w_l1_f,ramp))} {t2(w_l1_f,ramp)} {v*(1-hk(w_l1_f,ramp))} {4n+w_l1_f+ramp/2} {v})
VL0P cl0p 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {v} {4n-ramp/2} {v} {t1(w_l0_p,ramp)} {v*(1-hk(w_l0_p,ramp))} {t2(w_l0_p,ramp)} {v*(1-hk(w_l0_p,ramp))} {4n+w_l0_p+ramp/2} {v})
VL0F cl0f 0 PWL(0 0 {1n-fast/2} 0 {1n+fast/2} {v} {4n-ramp/2} {v} {t1(w_l0_f,ramp)} {v*(1-hk(w_l0_f,ramp))} {t2(w_l0_f,ramp)} {v*(1-hk(w_l0_f,ramp))} {4n+w_l0_f+ramp/2} {v})
VBP rbp 0 PWL(0 0 0.2n 0 {0.2n+fast} {v} {4n-ramp/2} {v} {t1(w_rb_p,ramp)} {v*(1-hk(w_rb_p,ramp))} {t2(w_rb_p,ramp)} {v*(1-hk(w_rb_p,ramp))} {4n+w_rb_p+ramp/2} {v})
VBF rbf 0 PWL(0 0 0.2n 0 {0.2n+fast} {v} {4n-ramp/2} {v} {t1(w_rb_f,ramp)} {v*(1-hk(w_rb_f,ramp))} {t2(w_rb_f,ramp)} {v*(1-hk(w_rb_f,ramp))} {4n+w_rb_f+ramp/2} {v})
* Q CLK D RESET_B VDD VSS
XRR qrr crr d1 rb vdd 0 dut
XRF qrf crf d0 rb vdd 0 dut
XH1P qh1p ch1p d1 rb vdd 0 dut
XH1F qh1f ch1f d1 rb vdd 0 dut
XH0P qh0p ch0p d0 rb vdd 0 dut
XH0F qh0f ch0f d0 rb vdd 0 dut
XL1P ql1p cl1p du rb vdd 0 dut
XL1F ql1f cl1f du rb vdd 0 dut
XL0P ql0p cl0p d0 rb vdd 0 dut
XL0F ql0f cl0f d0 rb vdd 0 dut
XB1P qb1p ch d1 rbp vdd 0 dut
XB1F qb1f ch d1 rbf vdd 0 dut
XB0P qb0p cl d1 rbp vdd 0 dut
XB0F qb0f cl d1 rbf vdd 0 dut
CRR qrr 0 1f
CRF qrf 0 1f
CH1P qh1p 0 1f
CH1F qh1f 0 1f
CH0P qh0p 0 1f
CH0F qh0f 0 1f
CL1P ql1p 0 1f
CL1F ql1f 0 1f
CL0P ql0p 0 1f
CL0F ql0f 0 1f
CB1P qb1p 0 1f
CB1F qb1f 0 1f
CB0P qb0p 0 1f
CB0F qb0f 0 1f
.tran 5p 10n
* Times of Q's 50% crossings after 3.9n.
.meas tran ref_rise when v(qrr)=0.54 rise=1 td=3.9n
.meas tran ref_fall when v(qrf)=0.54 fall=1 td=3.9n
.meas tran t_h1p when v(qh1p)=0.54 rise=1 td=3.9n
.meas tran t_h1f when v(qh1f)=0.54 rise=1 td=3.9n
.meas tran t_h0p when v(qh0p)=0.54 fall=1 td=3.9n
.meas tran t_h0f when v(qh0f)=0.54 fall=1 td=3.9n
.meas tran t_l1p when v(ql1p)=0.54 rise=1 td=3.9n
.meas tran t_l1f when v(ql1f)=0.54 rise=1 td=3.9n
.meas tran t_l0p when v(ql0p)=0.54 fall=1 td=3.9n
.meas tran t_l0f when v(ql0f)=0.54 fall=1 td=3.9n
.meas tran pre_h1p find v(qh1p) at=3.9n
.meas tran pre_h1f find v(qh1f) at=3.9n
.meas tran pre_h0p find v(qh0p) at=3.9n
.meas tran pre_h0f find v(qh0f) at=3.9n
.meas tran pre_l1p find v(ql1p) at=3.9n
.meas tran pre_l1f find v(ql1f) at=3.9n
.meas tran pre_l0p find v(ql0p) at=3.9n
.meas tran pre_l0f find v(ql0f) at=3.9n
.meas tran pre_b1p find v(qb1p) at=3.9n
.meas tran pre_b1f find v(qb1f) at=3.9n
.meas tran pre_b0p find v(qb0p) at=3.9n
.meas tran pre_b0f find v(qb0f) at=3.9n
.meas tran end_h1p find v(qh1p) at=10n
.meas tran end_h1f find v(qh1f) at=10n
.meas tran end_h0p find v(qh0p) at=10n
.meas tran end_h0f find v(qh0f) at=10n
.meas tran end_l1p find v(ql1p) at=10n
.meas tran end_l1f find v(ql1f) at=10n
.meas tran end_l0p find v(ql0p) at=10n
.meas tran end_l0f find v(ql0f) at=10n
.meas tran end_b1p find v(qb1p) at=10n
.meas tran end_b1f find v(qb1f) at=10n
.meas tran end_b0p find v(qb0p) at=10n
.meas tran end_b0f find v(qb0f) at=10n
.end
