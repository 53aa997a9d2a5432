* The ss 1.08 V 125 C twin of set_removal_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: removal_rising of SET_B on dfrs_1 (SET_B rises after CLK) at 1.2 V tt 25 C, 1 fF,
* D = 0, RESET_B high. SET_B is low from the start (Q = 1); the CLK edge (ramp clk_ramp) is at t_clk.
* XP, XF: SET_B rises (ramp pin_ramp, 50%) off_pass, off_fail after t_clk (before it if negative).
* Held long enough, Q stays above 90% of VDD (the edge is not taken); released too early, Q falls.
* Times: the 0.3 V stimulus with a time unit of 2 ns (1.2 V slews reach 2.5 ns).
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=8n
VDD vdd 0 1.08
VD d 0 0
VRB rb 0 1.08
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.08)
VSP sp 0 PWL(0 0 {t_clk+off_pass-pin_ramp/2} 0 {t_clk+off_pass+pin_ramp/2} 1.08)
VSF sf 0 PWL(0 0 {t_clk+off_fail-pin_ramp/2} 0 {t_clk+off_fail+pin_ramp/2} 1.08)
* Q CLK D RESET_B SET_B VDD VSS
XP qp clk d rb sp vdd 0 dut
XF qf clk d rb sf vdd 0 dut
CP qp 0 1f
CF qf 0 1f
.tran 2p 16n 0 10p
.meas tran trough_pass min v(qp) from=1n to=16n
.meas tran trough_fail min v(qf) from=1n to=16n
.end
