* The ss 1.08 V 125 C twin of leakage_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: leakage at 1.2 V tt 25 C. Four flops, each with its own supply, are brought
* into one state and held 40 us (the supply current settles slowly: 13% high 2 us after an edge,
* within 0.1% after 40 us); leakage is 1.2 V x the mean supply current over the last 4 us.
*   XA !CLK&!D&!RESET_B&!Q  (inputs low from the start)
*   XB CLK&!D&RESET_B&!Q    (RESET_B up at 0.5 ns, CLK up at 1 ns with D = 0)
*   XC CLK&D&RESET_B&Q      (D = 1, RESET_B up at 0.5 ns, CLK up at 1 ns)
*   XD !CLK&!D&RESET_B&Q    (as XC, then CLK down at 2 ns and D down at 3 ns)
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
VDDA vdda 0 1.08
VDDB vddb 0 1.08
VDDC vddc 0 1.08
VDDD vddd 0 1.08
VZERO zero 0 0
VONE one 0 1.08
VRB rb 0 PWL(0 0 0.5n 0 0.51n 1.08)
VCK ck 0 PWL(0 0 1n 0 1.01n 1.08)
VCKD ckd 0 PWL(0 0 1n 0 1.01n 1.08 2n 1.08 2.01n 0)
VDD dd 0 PWL(0 1.08 3n 1.08 3.01n 0)
XA qa zero zero zero vdda 0 dut
XB qb ck zero rb vddb 0 dut
XC qc ck one rb vddc 0 dut
XD qd ckd dd rb vddd 0 dut
CA qa 0 1f
CB qb 0 1f
CC qc 0 1f
CD qd 0 1f
.tran 20n 40u
.meas tran ia avg i(vdda) from=36u to=40u
.meas tran ib avg i(vddb) from=36u to=40u
.meas tran ic avg i(vddc) from=36u to=40u
.meas tran id avg i(vddd) from=36u to=40u
.meas tran q_end_a find v(qa) at=40u
.meas tran q_end_b find v(qb) at=40u
.meas tran q_end_c find v(qc) at=40u
.meas tran q_end_d find v(qd) at=40u
.end
