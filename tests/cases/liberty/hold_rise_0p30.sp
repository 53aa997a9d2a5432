* Independent bench: hold_rising, rise_constraint (D rises after CLK) at 0.3 V tt 25 C,
* CLK slew 50 ns, D slew 50 ns, 1 fF. Q is set to 1 at 1.5 us, D falls at 2.7 us, the edge at
* 4 us captures 0 (Q falls); then D rises at 4us + off. XR: D stays 0.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.3
VRB rb 0 PWL(0 0 0.5u 0 0.51u 0.3)
VCLK clk 0 PWL(0 0 1.458333u 0 1.541667u 0.3 2.458333u 0.3 2.541667u 0 3.958333u 0 4.041667u 0.3)
VDR dr 0 PWL(0 0.3 2.658333u 0.3 2.741667u 0)
VDP dp 0 PWL(0 0.3 2.658333u 0.3 2.741667u 0 {4u+off_pass-41.6667n} 0 {4u+off_pass+41.6667n} 0.3)
VDF df 0 PWL(0 0.3 2.658333u 0.3 2.741667u 0 {4u+off_fail-41.6667n} 0 {4u+off_fail+41.6667n} 0.3)
XR qr clk dr rb vdd 0 dut
XP qp clk dp rb vdd 0 dut
XF qf clk df rb vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 2n 7u
.meas tran t_ref when v(qr)=0.15 fall=1 td=3.9u
.meas tran t_pass when v(qp)=0.15 fall=1 td=3.9u
.meas tran t_fail when v(qf)=0.15 fall=1 td=3.9u
.meas tran end_pass find v(qp) at=7u
.meas tran end_fail find v(qf) at=7u
.end
