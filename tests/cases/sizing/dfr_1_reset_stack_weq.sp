* Independent bench: equivalent width of the reset stacks of skaff_dfr_1 at sensor-0v3
* (VDD 0.3 V, tt, 25 C). Hand-written for tests/sizing.rs, fixed numbers.
* The master NAND's pull-down (MN_NA1 at VSS, MN_NA0 above it, 1.055 um each, the widths the
* sizing draws) with gates and drain on VDD, beside single NMOS devices of 0.46 um and 0.48 um:
* the stack's equivalent width is where its current falls between theirs (log interpolation in
* the test). Likewise the master feedback pull-up stack (MP_FB1 at VDD, MP_FB0, 0.68 um each)
* beside single PMOS devices of 0.34 um and 0.35 um.
.lib cornerMOSlv.lib mos_tt
.temp 25
.option reltol=1e-6 abstol=1e-16

Vsup vdd 0 0.3

* NMOS reset stack, drain n2 through an ammeter
Vamn vdd n2 0
XMN_NA0 n2 vdd nax 0 sg13_lv_nmos w=1.055u l=0.13u ng=1 m=1
XMN_NA1 nax vdd 0 0 sg13_lv_nmos w=1.055u l=0.13u ng=1 m=1
Vamnlo vdd dnlo 0
XMNLO dnlo vdd 0 0 sg13_lv_nmos w=0.46u l=0.13u ng=1 m=1
Vamnhi vdd dnhi 0
XMNHI dnhi vdd 0 0 sg13_lv_nmos w=0.48u l=0.13u ng=1 m=1

* PMOS feedback stack from VDD, gates at 0, drain n1 through an ammeter to ground
Vamp n1 0 0
XMP_FB0 n1 0 fbp vdd sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
XMP_FB1 fbp 0 vdd vdd sg13_lv_pmos w=0.68u l=0.13u ng=1 m=1
Vamplo dplo 0 0
XMPLO dplo 0 vdd vdd sg13_lv_pmos w=0.34u l=0.13u ng=1 m=1
Vamphi dphi 0 0
XMPHI dphi 0 vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1 m=1

.dc Vsup 0.29 0.31 0.01
.meas dc in_stack find i(Vamn) at=0.3
.meas dc in_lo find i(Vamnlo) at=0.3
.meas dc in_hi find i(Vamnhi) at=0.3
.meas dc ip_stack find i(Vamp) at=0.3
.meas dc ip_lo find i(Vamplo) at=0.3
.meas dc ip_hi find i(Vamphi) at=0.3
.end
