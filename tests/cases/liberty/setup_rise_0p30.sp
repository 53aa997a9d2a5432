* Independent bench: setup_rising, rise_constraint (D rises before CLK) at 0.3 V tt 25 C,
* CLK slew 50 ns, D slew 50 ns (ramps 83.333 ns), 1 fF. CLK rises at 4 us (50%).
* XR: D long before (reference clk-to-Q); XP: D at 4us - off_pass; XF: D at 4us - off_fail.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.3
VRB rb 0 PWL(0 0 0.5u 0 0.51u 0.3)
VCLK clk 0 PWL(0 0 3.958333u 0 4.041667u 0.3)
VDR dr 0 PWL(0 0 1u 0 1.083333u 0.3)
VDP dp 0 PWL(0 0 {4u-off_pass-41.6667n} 0 {4u-off_pass+41.6667n} 0.3)
VDF df 0 PWL(0 0 {4u-off_fail-41.6667n} 0 {4u-off_fail+41.6667n} 0.3)
XR qr clk dr rb vdd 0 dut
XP qp clk dp rb vdd 0 dut
XF qf clk df rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2n 7u
.meas tran t_ref when v(qr)=0.15 rise=1 td=3.9u
.meas tran t_pass when v(qp)=0.15 rise=1 td=3.9u
.meas tran t_fail when v(qf)=0.15 rise=1 td=3.9u
.meas tran end_pass find v(qp) at=7u
.meas tran end_fail find v(qf) at=7u
.end
