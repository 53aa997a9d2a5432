* Independent bench: removal_rising of SET_B on dfrs_1 (SET_B rises after CLK) at 0.3 V tt 25 C, 1 fF,
* D = 0, RESET_B high. SET_B is low from the start (Q = 1); the CLK edge (ramp clk_ramp) is at t_clk.
* XP, XF: SET_B rises (ramp pin_ramp, 50%) off_pass, off_fail after t_clk (before it if negative).
* Held long enough, Q stays above 90% of VDD (the edge is not taken); released too early, Q falls.
* Times: us.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=4u
VDD vdd 0 0.3
VD d 0 0
VRB rb 0 0.3
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.3)
VSP sp 0 PWL(0 0 {t_clk+off_pass-pin_ramp/2} 0 {t_clk+off_pass+pin_ramp/2} 0.3)
VSF sf 0 PWL(0 0 {t_clk+off_fail-pin_ramp/2} 0 {t_clk+off_fail+pin_ramp/2} 0.3)
* Q CLK D RESET_B SET_B VDD VSS
XP qp clk d rb sp vdd 0 dut
XF qf clk d rb sf vdd 0 dut
CP qp 0 1f
CF qf 0 1f
.tran 2n 8u 0 10n
.meas tran trough_pass min v(qp) from=500n to=8u
.meas tran trough_fail min v(qf) from=500n to=8u
.end
