* The ss 1.08 V 125 C twin of se_setup_rise_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: setup_rising, rise_constraint on SE (SE rises before CLK) of sdfr_1
* at 1.2 V tt 25 C, 1 fF.
* Q = 0 (reset); D = 0, SI = 1. XR: SE rises at 2.1 ns (settled: the reference clk-to-Q);
* XP, XF: SE rises (ramp pin_ramp, 50%) off_pass, off_fail before the checked edge at t_clk
* (ramp clk_ramp), which then captures SI = 1: Q must rise.
* The stimulus of the 0.3 V twin on a 1000x shorter time scale (us -> ns).
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=6n
VDD vdd 0 1.08
VRB rb 0 PWL(0 0 500p 0 510p 1.08)
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.08)
VD d 0 0
VSI si 0 1.08
VSER ser 0 PWL(0 0 2.095n 0 2.105n 1.08)
VSEP sep 0 PWL(0 0 {t_clk-off_pass-pin_ramp/2} 0 {t_clk-off_pass+pin_ramp/2} 1.08)
VSEF sef 0 PWL(0 0 {t_clk-off_fail-pin_ramp/2} 0 {t_clk-off_fail+pin_ramp/2} 1.08)
XR qr clk d si ser rb vdd 0 dut
XP qp clk d si sep rb vdd 0 dut
XF qf clk d si sef rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2p 9n 0 10p
.meas tran cq_ref trig v(clk) val=0.54 rise=1 targ v(qr) val=0.54 rise=1
.meas tran cq_pass trig v(clk) val=0.54 rise=1 targ v(qp) val=0.54 rise=1
.meas tran cq_fail trig v(clk) val=0.54 rise=1 targ v(qf) val=0.54 rise=1
.meas tran end_pass find v(qp) at=9n
.meas tran end_fail find v(qf) at=9n
.end
