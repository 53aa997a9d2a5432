* Hand deck: the figures `skaff alpha --device sg13_lv_pmos` prints at sensor-0v3 (VDD 0.3 V,
* tt, 25 C), measured without the tool's bench, runner or fit: tests/cases/sizing/hand_figures.py
* runs it with ngspice and fits the ratio ladder with numpy. Fixed numbers, written by hand.
* Unlike the tool's mirrored bench, the PMOS hangs from VDD: sources and bulks on VDD, gates at
* 0 V, drains through 0 V ammeters to ground.
*
* alpha    : one 1 um device, a 2-stack and a 3-stack of 1 um devices; least squares of
*            F_n = 1 + (n-1) alpha over n = 2, 3 written out: alpha = ((F2-1) + 2 (F3-1)) / 5.
* m        : two points of the gate sweep (Vsg) at Vds 0.05 V (drain held at 0.25 V), Vsg 0.075
*            and 0.175 V (the tool fits a line over 0.05-0.20 V):
*            m = 0.1 V / (VT ln(I(0.175)/I(0.075))), VT = kT/q at 25 C.
* eta      : the current at Vsg 0.2 V, Vds 0.05 V; the Vsg where the Vds = 0.3 V device carries it
*            (ngspice's own crossing, 1 mV steps); eta = (0.2 - that) / 0.25.
* closed   : exp(eta 0.3 / (m VT)).
* ratio    : 2-stacks of 2 um total, rail device 0.90 ... 1.30 um (name Vr<rail width in nm>);
*            the fit finds the best ratio and the gain at sqrt(alpha) over 1:1.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-6 abstol=1e-16

Vsup vdd 0 0.3

* stacks of 1 um devices
Vam1 d1 0 0
XM1 d1 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Vam2 d2 0 0
XM2t d2 0 m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM2r m2 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Vam3 d3 0 0
XM3t d3 0 m3a vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3m m3a 0 m3b vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3r m3b 0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* gate sweep (Vsg from 0) at Vds 0.05 V and at Vds 0.3 V
Vsg vdd g 0
Vdlo dlo 0 0.25
XMlo dlo g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Vamhi dhi 0 0
XMhi dhi g vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* 2-stacks of 2 um total: rail device (r) at VDD, top device (t) at the drain
Vr0900 r0900 0 0
XR0900t r0900 0 m0900 vdd sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
XR0900r m0900 0 vdd vdd sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
Vr0950 r0950 0 0
XR0950t r0950 0 m0950 vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
XR0950r m0950 0 vdd vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
Vr1000 r1000 0 0
XR1000t r1000 0 m1000 vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
XR1000r m1000 0 vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1 m=1
Vr1050 r1050 0 0
XR1050t r1050 0 m1050 vdd sg13_lv_pmos w=0.95u l=0.13u ng=1 m=1
XR1050r m1050 0 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 m=1
Vr1100 r1100 0 0
XR1100t r1100 0 m1100 vdd sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XR1100r m1100 0 vdd vdd sg13_lv_pmos w=1.10u l=0.13u ng=1 m=1
Vr1150 r1150 0 0
XR1150t r1150 0 m1150 vdd sg13_lv_pmos w=0.85u l=0.13u ng=1 m=1
XR1150r m1150 0 vdd vdd sg13_lv_pmos w=1.15u l=0.13u ng=1 m=1
Vr1200 r1200 0 0
XR1200t r1200 0 m1200 vdd sg13_lv_pmos w=0.80u l=0.13u ng=1 m=1
XR1200r m1200 0 vdd vdd sg13_lv_pmos w=1.20u l=0.13u ng=1 m=1
Vr1250 r1250 0 0
XR1250t r1250 0 m1250 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XR1250r m1250 0 vdd vdd sg13_lv_pmos w=1.25u l=0.13u ng=1 m=1
Vr1300 r1300 0 0
XR1300t r1300 0 m1300 vdd sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XR1300r m1300 0 vdd vdd sg13_lv_pmos w=1.30u l=0.13u ng=1 m=1

.control
op
let vdd_deck = v(vdd)
let f2 = i(Vam1)/i(Vam2)
let f3 = i(Vam1)/i(Vam3)
let alpha_bench = ((f2-1)+2*(f3-1))/5
print vdd_deck f2 f3 alpha_bench
print i(Vr0900) i(Vr0950) i(Vr1000) i(Vr1050) i(Vr1100) i(Vr1150) i(Vr1200) i(Vr1250) i(Vr1300)
dc Vsg 0 0.5 0.001
let ilo = abs(i(Vdlo))
let ihi = abs(i(Vamhi))
meas dc ia find ilo at=0.075
meas dc ib find ilo at=0.175
let m = 0.1/(0.0256926*ln(ib/ia))
meas dc iref find ilo at=0.2
meas dc vhi when ihi=$&iref
let eta = (0.2-vhi)/0.25
let alpha_closed = exp(eta*0.3/(m*0.0256926))
print m eta alpha_closed
.endc
.end
