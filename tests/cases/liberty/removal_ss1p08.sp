* The ss 1.08 V 125 C twin of removal_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: removal_rising (RESET_B rises after CLK) at 1.2 V tt 25 C, 1 fF, D = 1.
* RESET_B is low from the start; the CLK edge (ramp clk_ramp) is at t_clk. XP, XF: RESET_B
* rises (ramp pin_ramp, 50%) off_pass, off_fail after t_clk (before it if negative). Held long
* enough, Q stays below 10% of VDD (the edge is not taken); released too early, Q rises.
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
.include params.spice
.param t_clk=8n
VDD vdd 0 1.08
VD d 0 1.08
VCLK clk 0 PWL(0 0 {t_clk-clk_ramp/2} 0 {t_clk+clk_ramp/2} 1.08)
VRP rp 0 PWL(0 0 {t_clk+off_pass-pin_ramp/2} 0 {t_clk+off_pass+pin_ramp/2} 1.08)
VRF rf 0 PWL(0 0 {t_clk+off_fail-pin_ramp/2} 0 {t_clk+off_fail+pin_ramp/2} 1.08)
XP qp clk d rp vdd 0 dut
XF qf clk d rf vdd 0 dut
CP qp 0 1f
CF qf 0 1f
.tran 2p 16n 0 10p
.meas tran peak_pass max v(qp) from=0 to=16n
.meas tran peak_fail max v(qf) from=0 to=16n
.end
