* Independent bench: recovery_rising of SET_B on dfrs_1 (SET_B rises before CLK) at 0.27 V ss -40 C, 1 fF,
* D = 0, RESET_B high. SET_B is low from the start (Q = 1). The checked CLK edge (ramp clk_ramp) at
* t_clk must capture 0 (Q falls). XR: SET_B rises at 600u; XP, XF: SET_B rises (ramp pin_ramp, 50%)
* off_pass, off_fail before t_clk (after it if negative).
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
VSR sr 0 PWL(0 0 600u 0 {600u+10u} 0.27)
VSP sp 0 PWL(0 0 {t_clk-off_pass-pin_ramp/2} 0 {t_clk-off_pass+pin_ramp/2} 0.27)
VSF sf 0 PWL(0 0 {t_clk-off_fail-pin_ramp/2} 0 {t_clk-off_fail+pin_ramp/2} 0.27)
* Q CLK D RESET_B SET_B VDD VSS
XR qr clk d rb sr vdd 0 dut
XP qp clk d rb sp vdd 0 dut
XF qf clk d rb sf vdd 0 dut
CR qr 0 1f
CP qp 0 1f
CF qf 0 1f
.tran 1.2u 4800u 0 6u
.meas tran q_set find v(qr) at=540u
.meas tran cq_ref trig v(clk) val=0.135 rise=1 targ v(qr) val=0.135 fall=1
.meas tran cq_pass trig v(clk) val=0.135 rise=1 targ v(qp) val=0.135 fall=1
.meas tran cq_fail trig v(clk) val=0.135 rise=1 targ v(qf) val=0.135 fall=1
.meas tran end_pass find v(qp) at=4800u
.meas tran end_fail find v(qf) at=4800u
.end
