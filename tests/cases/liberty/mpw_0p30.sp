* Independent bench: min_pulse_width at 0.3 V tt 25 C, slew 50 ns (ramps 83.333 ns), 1 fF, D = 1.
* CLK high pulse from 2 us (XHP/XHF, widths w_hi_pass/w_hi_fail; XR: 2 us wide, the reference),
* CLK low pulse from 2 us with CLK high before (XLP/XLF), both must capture 1 within 1.1x the
* reference clk-to-Q; RESET_B low pulse from 3 us after Q = 1, with CLK high (XB1*) and with
* CLK low (XB0*): Q must end low.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.3
VD d 0 0.3
VRB rb 0 PWL(0 0 0.3u 0 0.31u 0.3)
VCR cr 0 PWL(0 0 1.958333u 0 2.041667u 0.3 3.958333u 0.3 4.041667u 0)
VCHP chp 0 PWL(0 0 1.958333u 0 2.041667u 0.3 {2u+w_hi_pass-41.6667n} 0.3 {2u+w_hi_pass+41.6667n} 0)
VCHF chf 0 PWL(0 0 1.958333u 0 2.041667u 0.3 {2u+w_hi_fail-41.6667n} 0.3 {2u+w_hi_fail+41.6667n} 0)
VCLP clp 0 PWL(0 0.3 1.958333u 0.3 2.041667u 0 {2u+w_lo_pass-41.6667n} 0 {2u+w_lo_pass+41.6667n} 0.3)
VCLF clf 0 PWL(0 0.3 1.958333u 0.3 2.041667u 0 {2u+w_lo_fail-41.6667n} 0 {2u+w_lo_fail+41.6667n} 0.3)
VCKH ckh 0 PWL(0 0 0.958333u 0 1.041667u 0.3)
VCKL ckl 0 PWL(0 0 0.958333u 0 1.041667u 0.3 1.958333u 0.3 2.041667u 0)
VRBP rbp 0 PWL(0 0 0.3u 0 0.31u 0.3 2.958333u 0.3 3.041667u 0 {3u+w_rb_pass-41.6667n} 0 {3u+w_rb_pass+41.6667n} 0.3)
VRBF rbf 0 PWL(0 0 0.3u 0 0.31u 0.3 2.958333u 0.3 3.041667u 0 {3u+w_rb_fail-41.6667n} 0 {3u+w_rb_fail+41.6667n} 0.3)
XR qr cr d rb vdd 0 dut
XHP qhp chp d rb vdd 0 dut
XHF qhf chf d rb vdd 0 dut
XLP qlp clp d rb vdd 0 dut
XLF qlf clf d rb vdd 0 dut
XB1P qb1p ckh d rbp vdd 0 dut
XB1F qb1f ckh d rbf vdd 0 dut
XB0P qb0p ckl d rbp vdd 0 dut
XB0F qb0f ckl d rbf vdd 0 dut
CR qr 0 1f
CHP qhp 0 1f
CHF qhf 0 1f
CLP qlp 0 1f
CLF qlf 0 1f
CB1P qb1p 0 1f
CB1F qb1f 0 1f
CB0P qb0p 0 1f
CB0F qb0f 0 1f
.tran 5n 7u
.meas tran t_ref when v(qr)=0.15 rise=1 td=1.9u
.meas tran t_hi_pass when v(qhp)=0.15 rise=1 td=1.9u
.meas tran t_hi_fail when v(qhf)=0.15 rise=1 td=1.9u
.meas tran t_lo_pass when v(qlp)=0.15 rise=1 td=1.9u
.meas tran t_lo_fail when v(qlf)=0.15 rise=1 td=1.9u
.meas tran end_hi_pass find v(qhp) at=7u
.meas tran end_hi_fail find v(qhf) at=7u
.meas tran end_lo_pass find v(qlp) at=7u
.meas tran end_lo_fail find v(qlf) at=7u
.meas tran q1_before_rb_pulse find v(qb1p) at=2.9u
.meas tran q0_before_rb_pulse find v(qb0p) at=2.9u
.meas tran end_rb1_pass find v(qb1p) at=7u
.meas tran end_rb1_fail find v(qb1f) at=7u
.meas tran end_rb0_pass find v(qb0p) at=7u
.meas tran end_rb0_fail find v(qb0f) at=7u
.end
