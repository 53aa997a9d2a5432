* Independent bench: stack factors and alpha of sg13_lv_nmos at VDD = 0.3 V, tt, 25 C.
* Hand-written for tests/sizing.rs (not the sizing code's bench): one 1 um device, a 2-stack and
* a 3-stack of 1 um devices, gates and drains on VDD, each drain through its own 0 V ammeter.
* alpha by least squares on F_n = 1 + (n-1) alpha over n = 2, 3: alpha = ((F2-1) + 2 (F3-1)) / 5.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-6 abstol=1e-16

Vsup vdd 0 0.3
Vam1 vdd d1 0
XM1 d1 vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vam2 vdd d2 0
XM2t d2 vdd m2 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2r m2 vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vam3 vdd d3 0
XM3t d3 vdd m3a 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3m m3a vdd m3b 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3r m3b vdd 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.dc Vsup 0.29 0.31 0.01
.meas dc i_single find i(Vam1) at=0.3
.meas dc i_stack2 find i(Vam2) at=0.3
.meas dc i_stack3 find i(Vam3) at=0.3
.meas dc f2 param='i_single/i_stack2'
.meas dc f3 param='i_single/i_stack3'
.meas dc alpha_bench param='((f2-1)+2*(f3-1))/5'
.end
