* Independent bench: leakage at 1.32 V ff -40 C. Four flops, each with its own supply, are brought
* into one state and held 40 us (the supply current settles slowly: at tt 1.2 V 13% high 2 us
* after an edge, within 0.1% after 40 us); leakage is 1.32 V x the mean supply current over the
* last 4 us.
*   XA !CLK&!D&!RESET_B&!Q  (inputs low from the start)
*   XB CLK&!D&RESET_B&!Q    (RESET_B up at 0.5 ns, CLK up at 1 ns with D = 0)
*   XC CLK&D&RESET_B&Q      (D = 1, RESET_B up at 0.5 ns, CLK up at 1 ns)
*   XD !CLK&!D&RESET_B&Q    (as XC, then CLK down at 2 ns and D down at 3 ns)
* The stimulus of leakage_1p20.sp on the same time scale (ff delays are 0.6-0.9x those at tt).
.lib cornerMOSlv.lib mos_ff
.temp -40
.option reltol=1e-4
.include dut.spice
VDDA vdda 0 1.32
VDDB vddb 0 1.32
VDDC vddc 0 1.32
VDDD vddd 0 1.32
VZERO zero 0 0
VONE one 0 1.32
VRB rb 0 PWL(0 0 0.5n 0 0.51n 1.32)
VCK ck 0 PWL(0 0 1n 0 1.01n 1.32)
VCKD ckd 0 PWL(0 0 1n 0 1.01n 1.32 2n 1.32 2.01n 0)
VDD dd 0 PWL(0 1.32 3n 1.32 3.01n 0)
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
