* The ss 1.08 V 125 C twin of set_leakage_1p20.sp: its stimulus and measurements, every voltage scaled
* by 1.08/1.2 (the thresholds with it), mos_ss at 125 C. Its description, as written for 1.2 V tt:
* Independent bench: leakage of dfrs_1 at 1.2 V tt 25 C, with SET_B and RESET_B both asserted among the states.
* Four flops, each with its own supply, are brought into one state and held 40 us; leakage is
* VDD x the mean supply current over the last tenth. Q is read at the end: with both asserted it must be 1
* (clear_preset_var1 H: the set wins).
*   XA !CLK&!D&!RESET_B&!SET_B&Q   (inputs low from the start)
*   XB CLK&D&!RESET_B&!SET_B&Q     (CLK up at 2n, D up at 3n)
*   XC !CLK&!D&RESET_B&!SET_B&Q    (RESET_B up at 1n)
*   XD !CLK&!D&!RESET_B&SET_B&!Q   (SET_B up at 1n)
.lib cornerMOSlv.lib mos_ss
.temp 125
.option reltol=1e-4
.include dut.spice
VDDA vdda 0 1.08
VDDB vddb 0 1.08
VDDC vddc 0 1.08
VDDD vddd 0 1.08
VZERO zero 0 0
VUP up 0 PWL(0 0 1n 0 {1n+20p} 1.08)
VCK ck 0 PWL(0 0 2n 0 {2n+20p} 1.08)
VDU du 0 PWL(0 0 3n 0 {3n+20p} 1.08)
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
