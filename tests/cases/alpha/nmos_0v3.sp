* Hand deck: the figures `skaff alpha --device sg13_lv_nmos` prints at sensor-0v3 (VDD 0.3 V,
* tt, 25 C), measured without the tool's bench, runner or fit: tests/cases/sizing/hand_figures.py
* runs it with ngspice and fits the ratio ladder with numpy. Fixed numbers, written by hand.
*
* alpha    : one 1 um device, a 2-stack and a 3-stack of 1 um devices, gates and drains on VDD,
*            each drain through its own 0 V ammeter; least squares of F_n = 1 + (n-1) alpha over
*            n = 2, 3 written out: alpha = ((F2-1) + 2 (F3-1)) / 5.
* m        : two points of the gate sweep at Vds 0.05 V, Vgs 0.075 and 0.175 V (the tool fits a
*            line over 0.05-0.20 V): m = 0.1 V / (VT ln(I(0.175)/I(0.075))), VT = kT/q at 25 C.
* eta      : the current at Vgs 0.2 V, Vds 0.05 V; the gate voltage where the Vds = 0.3 V device
*            carries it (ngspice's own crossing, 1 mV steps); eta = (0.2 - that) / 0.25.
* closed   : exp(eta 0.3 / (m VT)).
* ratio    : 2-stacks of 2 um total, rail device 0.90 ... 1.30 um (name Vr<rail width in nm>);
*            the fit finds the best ratio and the gain at sqrt(alpha) over 1:1.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-6 abstol=1e-16

Vsup vdd 0 0.3

* stacks of 1 um devices
Vam1 vdd d1 0
XM1 d1 vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vam2 vdd d2 0
XM2t d2 vdd m2 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2r m2 vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vam3 vdd d3 0
XM3t d3 vdd m3a 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3m m3a vdd m3b 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3r m3b vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* gate sweep at Vds 0.05 V and at Vds 0.3 V
Vg g 0 0
Vdlo dlo 0 0.05
XMlo dlo g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vamhi vdd dhi 0
XMhi dhi g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* 2-stacks of 2 um total: rail device (r) at the source, top device (t) at the drain
Vr0900 vdd r0900 0
XR0900t r0900 vdd m0900 0 sg13_lv_nmos w=1.10u l=0.13u ng=1 m=1
XR0900r m0900 vdd 0 0 sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
Vr0950 vdd r0950 0
XR0950t r0950 vdd m0950 0 sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1
XR0950r m0950 vdd 0 0 sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
Vr1000 vdd r1000 0
XR1000t r1000 vdd m1000 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
XR1000r m1000 vdd 0 0 sg13_lv_nmos w=1.00u l=0.13u ng=1 m=1
Vr1050 vdd r1050 0
XR1050t r1050 vdd m1050 0 sg13_lv_nmos w=0.95u l=0.13u ng=1 m=1
XR1050r m1050 vdd 0 0 sg13_lv_nmos w=1.05u l=0.13u ng=1 m=1
Vr1100 vdd r1100 0
XR1100t r1100 vdd m1100 0 sg13_lv_nmos w=0.90u l=0.13u ng=1 m=1
XR1100r m1100 vdd 0 0 sg13_lv_nmos w=1.10u l=0.13u ng=1 m=1
Vr1150 vdd r1150 0
XR1150t r1150 vdd m1150 0 sg13_lv_nmos w=0.85u l=0.13u ng=1 m=1
XR1150r m1150 vdd 0 0 sg13_lv_nmos w=1.15u l=0.13u ng=1 m=1
Vr1200 vdd r1200 0
XR1200t r1200 vdd m1200 0 sg13_lv_nmos w=0.80u l=0.13u ng=1 m=1
XR1200r m1200 vdd 0 0 sg13_lv_nmos w=1.20u l=0.13u ng=1 m=1
Vr1250 vdd r1250 0
XR1250t r1250 vdd m1250 0 sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XR1250r m1250 vdd 0 0 sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
Vr1300 vdd r1300 0
XR1300t r1300 vdd m1300 0 sg13_lv_nmos w=0.70u l=0.13u ng=1 m=1
XR1300r m1300 vdd 0 0 sg13_lv_nmos w=1.30u l=0.13u ng=1 m=1

.control
op
let vdd_deck = v(vdd)
let f2 = i(Vam1)/i(Vam2)
let f3 = i(Vam1)/i(Vam3)
let alpha_bench = ((f2-1)+2*(f3-1))/5
print vdd_deck f2 f3 alpha_bench
print i(Vr0900) i(Vr0950) i(Vr1000) i(Vr1050) i(Vr1100) i(Vr1150) i(Vr1200) i(Vr1250) i(Vr1300)
dc Vg 0 0.5 0.001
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
