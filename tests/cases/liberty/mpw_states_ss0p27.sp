* Independent bench, step 1 of 2 of min_pulse_width at 0.27 V ss -40 C (step 2: mpw_ss0p27.sp).
* At ss -40 C a flop's state settles through off-currents over tens of ms: with 0.9 ms between
* the last precondition edge and the pulse (mpw_0p30.sp on a 600x longer time scale) a CLK-high
* pulse needs 6-10% more width to capture a 0 than the Liberty's (slew index 1), 2-4% with 7 ms,
* 2-3% from the settled state; the reference clk-to-Q fall is 3.7% / 0.5% slower than from the
* settled state. The Liberty's widths are those of settled states, so step 2 starts every
* instance there: this deck brings the 14 flops of step 2 into their states with the edges of
* mpw_0p30.sp 600x slower, and writes every node's voltage at the end (states.raw, ASCII), from
* which the test writes a .nodeset of each net inside the flops for step 2's DC start (ngspice
* then solves the settled state).
*  XRR, XH1P, XH1F  D = 1, Q = 0, CLK low (RESET_B up at 0.12 ms)
*  XRF, XH0P, XH0F  Q = 1 (captured at 0.6 ms), CLK low at 1.2 ms, D low at 1.5 ms
*  XL1P, XL1F       CLK high from 0.6 ms (Q = 0), D raised at 1.5 ms
*  XL0P, XL0F       D = 1 at 0.6 ms (Q = 1), CLK stays high, D lowered at 1.5 ms
*  XB1P, XB1F       Q = 1 captured at 0.6 ms, CLK stays high, D = 1
*  XB0P, XB0F       the same with CLK low from 1.2 ms
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
.param v=0.27 fast=6u
VDD vdd 0 {v}
VRB rb 0 PWL(0 0 120u 0 {120u+fast} {v})
VD1 d1 0 {v}
VD0 d0 0 PWL(0 {v} {1500u-fast/2} {v} {1500u+fast/2} 0)
VDU du 0 PWL(0 0 {1500u-fast/2} 0 {1500u+fast/2} {v})
* CLK high from 0.6 ms (Q captures D); CLK high from 0.6 ms and low again from 1.2 ms.
VCH ch 0 PWL(0 0 {600u-fast/2} 0 {600u+fast/2} {v})
VCL cl 0 PWL(0 0 {600u-fast/2} 0 {600u+fast/2} {v} {1200u-fast/2} {v} {1200u+fast/2} 0)
VC0 c0 0 0
* Q CLK D RESET_B VDD VSS
XRR qrr c0 d1 rb vdd 0 dut
XRF qrf cl d0 rb vdd 0 dut
XH1P qh1p c0 d1 rb vdd 0 dut
XH1F qh1f c0 d1 rb vdd 0 dut
XH0P qh0p cl d0 rb vdd 0 dut
XH0F qh0f cl d0 rb vdd 0 dut
XL1P ql1p ch du rb vdd 0 dut
XL1F ql1f ch du rb vdd 0 dut
XL0P ql0p ch d0 rb vdd 0 dut
XL0F ql0f ch d0 rb vdd 0 dut
XB1P qb1p ch d1 rb vdd 0 dut
XB1F qb1f ch d1 rb vdd 0 dut
XB0P qb0p cl d1 rb vdd 0 dut
XB0F qb0f cl d1 rb vdd 0 dut
CRR qrr 0 1f
CRF qrf 0 1f
CH1P qh1p 0 1f
CH1F qh1f 0 1f
CH0P qh0p 0 1f
CH0F qh0f 0 1f
CL1P ql1p 0 1f
CL1F ql1f 0 1f
CL0P ql0p 0 1f
CL0F ql0f 0 1f
CB1P qb1p 0 1f
CB1F qb1f 0 1f
CB0P qb0p 0 1f
CB0F qb0f 0 1f
* To 2.34 ms, where mpw_0p30.sp's pulses are 0.1 units away; only the last points are kept.
.tran 3u 2340u 2331u 3u
.control
run
set filetype=ascii
write states.raw
.endc
.end
