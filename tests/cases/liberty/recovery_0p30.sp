* Independent bench: recovery_rising (RESET_B rises before CLK) at 0.3 V tt 25 C,
* CLK slew 50 ns, RESET_B slew 200 ns (table point (1,2): the figure is large enough that a
* factor of 2 lies outside the margin), 1 fF, D = 1; the edge at 4 us must capture 1.
* XR: RESET_B rises at 1 us; XP/XF: at 4us - off_pass/off_fail.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
.include params.spice
VDD vdd 0 0.3
VD d 0 0.3
VCLK clk 0 PWL(0 0 3.958333u 0 4.041667u 0.3)
VRR rr 0 PWL(0 0 1u 0 1.083333u 0.3)
VRP rp 0 PWL(0 0 {4u-off_pass-166.667n} 0 {4u-off_pass+166.667n} 0.3)
VRF rf 0 PWL(0 0 {4u-off_fail-166.667n} 0 {4u-off_fail+166.667n} 0.3)
XR qr clk d rr vdd 0 dut
XP qp clk d rp vdd 0 dut
XF qf clk d rf vdd 0 dut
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
