* Independent bench: removal_rising (RESET_B rises after CLK) at 0.27 V ss -40 C, 1 fF, D = 1.
* RESET_B is low from the start; the CLK edge (ramp clk_ramp) is at t_clk. XP, XF: RESET_B
* rises (ramp pin_ramp, 50%) off_pass, off_fail after t_clk (before it if negative). Held long
* enough, Q stays below 10% of VDD (the edge is not taken); released too early, Q rises.
* The stimulus of removal_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=1800u
VDD vdd 0 0.27
VD d 0 0.27
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 0.27)
VRP rp 0 PWL(0 0 {t_clk+off_pass-pin_ramp/2} 0 {t_clk+off_pass+pin_ramp/2} 0.27)
VRF rf 0 PWL(0 0 {t_clk+off_fail-pin_ramp/2} 0 {t_clk+off_fail+pin_ramp/2} 0.27)
XP qp clk d rp vdd 0 dut
XF qf clk d rf vdd 0 dut
CP qp 0 1f
CF qf 0 1f
.tran 1.2u 3600u 0 6u
.meas tran peak_pass max v(qp) from=0 to=3600u
.meas tran peak_fail max v(qf) from=0 to=3600u
.end
