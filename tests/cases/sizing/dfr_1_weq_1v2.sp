* Hand deck: the equivalent width (the Weq sim column of `skaff size dfr_1 --profile nominal`) of
* every kind of stack row of skaff_dfr_1 at nominal (VDD 1.2 V, tt, 25 C), measured without the
* tool's bench, runner or solver: tests/cases/sizing/hand_figures.py runs it with ngspice and fits
* each ladder with numpy. Fixed numbers: the drawn widths of the nominal sizing (strong inversion:
* 2-stacks at twice the unit width, P:N by on-current), as dfr_1_weq_0v3.sp is for sensor-0v3.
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

Vsup vdd 0 1.2

* NMOS stack of 2 at 0.76 um, and its ladder
Vst_n2_0760 vdd sn2_0760 0
XST_n2_0760_0 sn2_0760 vdd sn2_0760_1 0 sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XST_n2_0760_1 sn2_0760_1 vdd 0 0 sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
Vld_n2_0760_0370 vdd ln2_0760_0370 0
XLD_n2_0760_0370 ln2_0760_0370 vdd 0 0 sg13_lv_nmos w=0.37u l=0.13u ng=1 m=1
Vld_n2_0760_0390 vdd ln2_0760_0390 0
XLD_n2_0760_0390 ln2_0760_0390 vdd 0 0 sg13_lv_nmos w=0.39u l=0.13u ng=1 m=1
Vld_n2_0760_0430 vdd ln2_0760_0430 0
XLD_n2_0760_0430 ln2_0760_0430 vdd 0 0 sg13_lv_nmos w=0.43u l=0.13u ng=1 m=1
Vld_n2_0760_0450 vdd ln2_0760_0450 0
XLD_n2_0760_0450 ln2_0760_0450 vdd 0 0 sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1

* PMOS stack of 2 at 1.37 um, and its ladder
Vst_p2_1370 sp2_1370 0 0
XST_p2_1370_0 sp2_1370 0 sp2_1370_1 vdd sg13_lv_pmos w=1.37u l=0.13u ng=1 m=1
XST_p2_1370_1 sp2_1370_1 0 vdd vdd sg13_lv_pmos w=1.37u l=0.13u ng=1 m=1
Vld_p2_1370_0580 lp2_1370_0580 0 0
XLD_p2_1370_0580 lp2_1370_0580 0 vdd vdd sg13_lv_pmos w=0.58u l=0.13u ng=1 m=1
Vld_p2_1370_0600 lp2_1370_0600 0 0
XLD_p2_1370_0600 lp2_1370_0600 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Vld_p2_1370_0660 lp2_1370_0660 0 0
XLD_p2_1370_0660 lp2_1370_0660 0 vdd vdd sg13_lv_pmos w=0.66u l=0.13u ng=1 m=1
Vld_p2_1370_0680 lp2_1370_0680 0 0
XLD_p2_1370_0680 lp2_1370_0680 0 vdd vdd sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1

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

* PMOS single device at 1.37 um, and its ladder
Vst_p1_1370 sp1_1370 0 0
XST_p1_1370_0 sp1_1370 0 vdd vdd sg13_lv_pmos w=1.37u l=0.13u ng=1 m=1
Vld_p1_1370_1260 lp1_1370_1260 0 0
XLD_p1_1370_1260 lp1_1370_1260 0 vdd vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 m=1
Vld_p1_1370_1310 lp1_1370_1310 0 0
XLD_p1_1370_1310 lp1_1370_1310 0 vdd vdd sg13_lv_pmos w=1.31u l=0.13u ng=1 m=1
Vld_p1_1370_1430 lp1_1370_1430 0 0
XLD_p1_1370_1430 lp1_1370_1430 0 vdd vdd sg13_lv_pmos w=1.43u l=0.13u ng=1 m=1
Vld_p1_1370_1480 lp1_1370_1480 0 0
XLD_p1_1370_1480 lp1_1370_1480 0 vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=1 m=1

* PMOS single device at 0.685 um, and its ladder
Vst_p1_0685 sp1_0685 0 0
XST_p1_0685_0 sp1_0685 0 vdd vdd sg13_lv_pmos w=0.685u l=0.13u ng=1 m=1
Vld_p1_0685_0630 lp1_0685_0630 0 0
XLD_p1_0685_0630 lp1_0685_0630 0 vdd vdd sg13_lv_pmos w=0.63u l=0.13u ng=1 m=1
Vld_p1_0685_0655 lp1_0685_0655 0 0
XLD_p1_0685_0655 lp1_0685_0655 0 vdd vdd sg13_lv_pmos w=0.655u l=0.13u ng=1 m=1
Vld_p1_0685_0715 lp1_0685_0715 0 0
XLD_p1_0685_0715 lp1_0685_0715 0 vdd vdd sg13_lv_pmos w=0.715u l=0.13u ng=1 m=1
Vld_p1_0685_0740 lp1_0685_0740 0 0
XLD_p1_0685_0740 lp1_0685_0740 0 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.control
op
let vdd_deck = v(vdd)
print vdd_deck
print all
.endc
.end
