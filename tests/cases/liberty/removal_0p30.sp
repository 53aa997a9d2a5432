* Independent bench: removal_rising (RESET_B rises after CLK) at 0.3 V tt 25 C,
* CLK slew 50 ns, RESET_B slew 50 ns, 1 fF, D = 1. RESET_B held long enough after the edge at
* 4 us keeps Q low (peak below 10% of VDD); released too early, the edge is taken and Q rises.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.3
VD d 0 0.3
VCLK clk 0 PWL(0 0 3.958333u 0 4.041667u 0.3)
VRP rp 0 PWL(0 0 {4u+off_pass-41.6667n} 0 {4u+off_pass+41.6667n} 0.3)
VRF rf 0 PWL(0 0 {4u+off_fail-41.6667n} 0 {4u+off_fail+41.6667n} 0.3)
XP qp clk d rp vdd 0 dut
XF qf clk d rf vdd 0 dut
CP qp 0 1f
CF qf 0 1f
.tran 2n 7u
.meas tran peak_pass max v(qp) from=3.9u to=7u
.meas tran peak_fail max v(qf) from=3.9u to=7u
.end
