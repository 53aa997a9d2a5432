* Hand deck: the equivalent width (the Weq sim column of `skaff size dfr_1`) of every kind of
* stack row of skaff_dfr_1 at sensor-0v3 (VDD 0.3 V, tt, 25 C), measured without the tool's
* bench, runner or solver: tests/cases/sizing/hand_figures.py runs it with ngspice and fits each
* ladder with numpy. Fixed numbers, written by hand: the drawn widths of the sizing.
*
* Each row kind (type, stack depth, drawn width) is one chain Vst_<t><n>_<W in nm> with gates on
* (NMOS gates at VDD, sources at 0; PMOS hanging from VDD, gates at 0) and the drain at the other
* rail through a 0 V ammeter, beside a ladder of four single devices Vld_<t><n>_<W>_<width in nm>
* that brackets its current. The equivalent width is where the stack's current meets the
* least-squares quadratic of ln I against ln W through the ladder (the ladder leaves out the
* drawn width itself). Pass devices (N tg, P tg) are single devices of the same bench.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-6 abstol=1e-16

Vsup vdd 0 0.3

* NMOS stack of 2 at 1.055 um, and its ladder
Vst_n2_1055 vdd sn2_1055 0
XST_n2_1055_0 sn2_1055 vdd sn2_1055_1 0 sg13_lv_nmos w=1.055u l=0.13u ng=1 m=1
XST_n2_1055_1 sn2_1055_1 vdd 0 0 sg13_lv_nmos w=1.055u l=0.13u ng=1 m=1
Vld_n2_1055_0430 vdd ln2_1055_0430 0
XLD_n2_1055_0430 ln2_1055_0430 vdd 0 0 sg13_lv_nmos w=0.43u l=0.13u ng=1 m=1
Vld_n2_1055_0450 vdd ln2_1055_0450 0
XLD_n2_1055_0450 ln2_1055_0450 vdd 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
Vld_n2_1055_0490 vdd ln2_1055_0490 0
XLD_n2_1055_0490 ln2_1055_0490 vdd 0 0 sg13_lv_nmos w=0.49u l=0.13u ng=1 m=1
Vld_n2_1055_0510 vdd ln2_1055_0510 0
XLD_n2_1055_0510 ln2_1055_0510 vdd 0 0 sg13_lv_nmos w=0.51u l=0.13u ng=1 m=1

* PMOS stack of 2 at 0.68 um, and its ladder
Vst_p2_0680 sp2_0680 0 0
XST_p2_0680_0 sp2_0680 0 sp2_0680_1 vdd sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
XST_p2_0680_1 sp2_0680_1 0 vdd vdd sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
Vld_p2_0680_0310 lp2_0680_0310 0 0
XLD_p2_0680_0310 lp2_0680_0310 0 vdd vdd sg13_lv_pmos w=0.31u l=0.13u ng=1 m=1
Vld_p2_0680_0330 lp2_0680_0330 0 0
XLD_p2_0680_0330 lp2_0680_0330 0 vdd vdd sg13_lv_pmos w=0.33u l=0.13u ng=1 m=1
Vld_p2_0680_0360 lp2_0680_0360 0 0
XLD_p2_0680_0360 lp2_0680_0360 0 vdd vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 m=1
Vld_p2_0680_0380 lp2_0680_0380 0 0
XLD_p2_0680_0380 lp2_0680_0380 0 vdd vdd sg13_lv_pmos w=0.38u l=0.13u ng=1 m=1

* NMOS single device at 0.76 um, and its ladder
Vst_n1_0760 vdd sn1_0760 0
XST_n1_0760_0 sn1_0760 vdd 0 0 sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
Vld_n1_0760_0700 vdd ln1_0760_0700 0
XLD_n1_0760_0700 ln1_0760_0700 vdd 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 m=1
Vld_n1_0760_0730 vdd ln1_0760_0730 0
XLD_n1_0760_0730 ln1_0760_0730 vdd 0 0 sg13_lv_nmos w=0.73u l=0.13u ng=1 m=1
Vld_n1_0760_0790 vdd ln1_0760_0790 0
XLD_n1_0760_0790 ln1_0760_0790 vdd 0 0 sg13_lv_nmos w=0.79u l=0.13u ng=1 m=1
Vld_n1_0760_0820 vdd ln1_0760_0820 0
XLD_n1_0760_0820 ln1_0760_0820 vdd 0 0 sg13_lv_nmos w=0.82u l=0.13u ng=1 m=1

* NMOS single device at 0.38 um, and its ladder
Vst_n1_0380 vdd sn1_0380 0
XST_n1_0380_0 sn1_0380 vdd 0 0 sg13_lv_nmos w=0.38u l=0.13u ng=1 m=1
Vld_n1_0380_0350 vdd ln1_0380_0350 0
XLD_n1_0380_0350 ln1_0380_0350 vdd 0 0 sg13_lv_nmos w=0.35u l=0.13u ng=1 m=1
Vld_n1_0380_0365 vdd ln1_0380_0365 0
XLD_n1_0380_0365 ln1_0380_0365 vdd 0 0 sg13_lv_nmos w=0.365u l=0.13u ng=1 m=1
Vld_n1_0380_0395 vdd ln1_0380_0395 0
XLD_n1_0380_0395 ln1_0380_0395 vdd 0 0 sg13_lv_nmos w=0.395u l=0.13u ng=1 m=1
Vld_n1_0380_0410 vdd ln1_0380_0410 0
XLD_n1_0380_0410 ln1_0380_0410 vdd 0 0 sg13_lv_nmos w=0.41u l=0.13u ng=1 m=1

* PMOS single device at 0.6 um, and its ladder
Vst_p1_0600 sp1_0600 0 0
XST_p1_0600_0 sp1_0600 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Vld_p1_0600_0550 lp1_0600_0550 0 0
XLD_p1_0600_0550 lp1_0600_0550 0 vdd vdd sg13_lv_pmos w=0.55u l=0.13u ng=1 m=1
Vld_p1_0600_0575 lp1_0600_0575 0 0
XLD_p1_0600_0575 lp1_0600_0575 0 vdd vdd sg13_lv_pmos w=0.575u l=0.13u ng=1 m=1
Vld_p1_0600_0625 lp1_0600_0625 0 0
XLD_p1_0600_0625 lp1_0600_0625 0 vdd vdd sg13_lv_pmos w=0.625u l=0.13u ng=1 m=1
Vld_p1_0600_0650 lp1_0600_0650 0 0
XLD_p1_0600_0650 lp1_0600_0650 0 vdd vdd sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1

* PMOS single device at 0.3 um, and its ladder
Vst_p1_0300 sp1_0300 0 0
XST_p1_0300_0 sp1_0300 0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
Vld_p1_0300_0270 lp1_0300_0270 0 0
XLD_p1_0300_0270 lp1_0300_0270 0 vdd vdd sg13_lv_pmos w=0.27u l=0.13u ng=1 m=1
Vld_p1_0300_0285 lp1_0300_0285 0 0
XLD_p1_0300_0285 lp1_0300_0285 0 vdd vdd sg13_lv_pmos w=0.285u l=0.13u ng=1 m=1
Vld_p1_0300_0315 lp1_0300_0315 0 0
XLD_p1_0300_0315 lp1_0300_0315 0 vdd vdd sg13_lv_pmos w=0.315u l=0.13u ng=1 m=1
Vld_p1_0300_0330 lp1_0300_0330 0 0
XLD_p1_0300_0330 lp1_0300_0330 0 vdd vdd sg13_lv_pmos w=0.33u l=0.13u ng=1 m=1
.control
op
let vdd_deck = v(vdd)
print vdd_deck
print all
.endc
.end
