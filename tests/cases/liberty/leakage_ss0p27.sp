* Independent bench: leakage at 0.27 V ss -40 C. Four flops, each with its own supply, are brought
* into one state and held 24 ms (the supply current settles slowly in subthreshold); leakage is
* 0.27 V x the mean supply current over the last 2.4 ms.
*   XA !CLK&!D&!RESET_B&!Q  (inputs low from the start)
*   XB CLK&!D&RESET_B&!Q    (RESET_B up at 0.3 ms, CLK up at 0.6 ms with D = 0)
*   XC CLK&D&RESET_B&Q      (D = 1, RESET_B up at 0.3 ms, CLK up at 0.6 ms)
*   XD !CLK&!D&RESET_B&Q    (as XC, then CLK down at 1.2 ms and D down at 1.8 ms)
* The stimulus of leakage_0p30.sp on a 600x longer time scale (ss delays are 500-640x those at
* tt 0.3 V, slews 300x).
.lib cornerMOSlv.lib mos_ss
.temp -40
.option reltol=1e-4
.include dut.spice
VDDA vdda 0 0.27
VDDB vddb 0 0.27
VDDC vddc 0 0.27
VDDD vddd 0 0.27
VZERO zero 0 0
VONE one 0 0.27
VRB rb 0 PWL(0 0 300u 0 306u 0.27)
VCK ck 0 PWL(0 0 600u 0 606u 0.27)
VCKD ckd 0 PWL(0 0 600u 0 606u 0.27 1200u 0.27 1206u 0)
VDD dd 0 PWL(0 0.27 1800u 0.27 1806u 0)
XA qa zero zero zero vdda 0 dut
XB qb ck zero rb vddb 0 dut
XC qc ck one rb vddc 0 dut
XD qd ckd dd rb vddd 0 dut
CA qa 0 1f
CB qb 0 1f
CC qc 0 1f
CD qd 0 1f
.tran 12u 24000u
.meas tran ia avg i(vdda) from=21600u to=24000u
.meas tran ib avg i(vddb) from=21600u to=24000u
.meas tran ic avg i(vddc) from=21600u to=24000u
.meas tran id avg i(vddd) from=21600u to=24000u
.meas tran q_end_a find v(qa) at=24000u
.meas tran q_end_b find v(qb) at=24000u
.meas tran q_end_c find v(qc) at=24000u
.meas tran q_end_d find v(qd) at=24000u
.end
