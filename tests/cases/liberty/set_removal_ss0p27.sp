* Independent bench: removal_rising of SET_B on dfrs_1 (SET_B rises after CLK) at 0.27 V ss -40 C, 1 fF,
* D = 0, RESET_B high. SET_B is low from the start (Q = 1); the CLK edge (ramp clk_ramp) is at t_clk.
* XP, XF: SET_B rises (ramp pin_ramp, 50%) off_pass, off_fail after t_clk (before it if negative).
* Held long enough, Q stays above 90% of VDD (the edge is not taken); released too early, Q falls.
* Times: the 0.3 V stimulus on a 600x longer time scale (ss delays are 500-640x those at tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=2400u
VDD vdd 0 0.27
VD d 0 0
VRB rb 0 0.27
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.27)
VSP sp 0 PWL(0 0 {t_clk+off_pass-pin_ramp/2} 0 {t_clk+off_pass+pin_ramp/2} 0.27)
VSF sf 0 PWL(0 0 {t_clk+off_fail-pin_ramp/2} 0 {t_clk+off_fail+pin_ramp/2} 0.27)
* Q CLK D RESET_B SET_B VDD VSS
XP qp clk d rb sp vdd 0 dut
XF qf clk d rb sf vdd 0 dut
CP qp 0 1f
CF qf 0 1f
.tran 1.2u 4800u 0 6u
.meas tran trough_pass min v(qp) from=300u to=4800u
.meas tran trough_fail min v(qf) from=300u to=4800u
.end
