* Independent bench: leakage of dfrs_1 at 0.3 V tt 25 C, with SET_B and RESET_B both asserted among the states.
* Four flops, each with its own supply, are brought into one state and held 40 us; leakage is
* VDD x the mean supply current over the last tenth. Q is read at the end: with both asserted it must be 1
* (clear_preset_var1 H: the set wins).
*   XA !CLK&!D&!RESET_B&!SET_B&Q   (inputs low from the start)
*   XB CLK&D&!RESET_B&!SET_B&Q     (CLK up at 1u, D up at 1.5u)
*   XC !CLK&!D&RESET_B&!SET_B&Q    (RESET_B up at 500n)
*   XD !CLK&!D&!RESET_B&SET_B&!Q   (SET_B up at 500n)
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-4
.include dut.spice
VDDA vdda 0 0.3
VDDB vddb 0 0.3
VDDC vddc 0 0.3
VDDD vddd 0 0.3
VZERO zero 0 0
VUP up 0 PWL(0 0 500n 0 {500n+10n} 0.3)
VCK ck 0 PWL(0 0 1u 0 {1u+10n} 0.3)
VDU du 0 PWL(0 0 1.5u 0 {1.5u+10n} 0.3)
* Q CLK D RESET_B SET_B VDD VSS
XA qa zero zero zero zero vdda 0 dut
XB qb ck du zero zero vddb 0 dut
XC qc zero zero up zero vddc 0 dut
XD qd zero zero zero up vddd 0 dut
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
